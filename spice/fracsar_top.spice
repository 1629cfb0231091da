* fracsar_top

* LOGIC BRIDGES
* 100 ps edges at the supply levels, thresholds at half the supply
.model fracsar_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model fracsar_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model fracsar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fracsar_cosim.vvp"]

.subckt fracsar_top VDD VSS VREFP VREFN VCM INP INN CLK RST_N PWR_EN TEST LUT_SEL1 LUT_SEL0
+ RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 K4 K3 K2 K1 K0
+ CORR13 CORR12 CORR11 CORR10 CORR9 CORR8 CORR7 CORR6 CORR5 CORR4 CORR3 CORR2 CORR1 CORR0 VALID

* SAMPLERS
xsp VDD VSS INP VCM TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPE PHI1E PHI1 PD sar_sampler
xsn VDD VSS INN VCM TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNE PHI1E PHI1 PD sar_sampler

* DAC DRIVERS AND ARRAY
xdp VDD VSS VREFP VREFN VCM PHI2 PHI1E DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 EP
+ TP5 TP4 TP3 TP2 TP1 TP0 DITHP
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPE BPT5 BPT4 BPT3 BPT2 BPT1 BPT0 BPD sar_dac_drv
xdn VDD VSS VREFP VREFN VCM PHI2 PHI1E DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 EN
+ TN5 TN4 TN3 TN2 TN1 TN0 DITHN
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNE BNT5 BNT4 BNT3 BNT2 BNT1 BNT0 BND sar_dac_drv
xarray TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPE BPT5 BPT4 BPT3 BPT2 BPT1 BPT0 BPD
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNE BNT5 BNT4 BNT3 BNT2 BNT1 BNT0 BND VSS sar_cdac_array

* COMPARATOR
* INP on TOPN, so COMP high keeps the trial bit
xcomp VDD VSS TOPN TOPP CKC COMP COMPB PD sar_comp
* logic input pin and route
ccomp COMP VSS 6f
ccompb COMPB VSS 4f

* CLOCK GENERATOR
xclock VDD VSS CLK SAMPLE CMP_EN TEST_MODE PD PHI1E PHI1 PHI2 CKC sar_clkgen

* LOGIC
* The RTL's three output vectors follow each other in one XSPICE vector, MSB first.
abridge_in [CLK RST_N PWR_EN TEST LUT_SEL1 LUT_SEL0 COMP]
+ [clk_d rst_n_d pwr_en_d test_d lut_sel1_d lut_sel0_d comp_d] fracsar_to_logic
alogic [clk_d rst_n_d pwr_en_d test_d lut_sel1_d lut_sel0_d comp_d]
+ [sample_d cmp_en_d test_mode_d pd_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d ep_d en_d
+ tp5_d tp4_d tp3_d tp2_d tp1_d tp0_d tn5_d tn4_d tn3_d tn2_d tn1_d tn0_d dithp_d dithn_d
+ raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d k4_d k3_d k2_d k1_d k0_d
+ corr13_d corr12_d corr11_d corr10_d corr9_d corr8_d corr7_d corr6_d corr5_d corr4_d corr3_d corr2_d corr1_d corr0_d valid_d]
+ fracsar_logic_rtl
abridge_drive [sample_d cmp_en_d test_mode_d pd_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d ep_d en_d
+ tp5_d tp4_d tp3_d tp2_d tp1_d tp0_d tn5_d tn4_d tn3_d tn2_d tn1_d tn0_d dithp_d dithn_d]
+ [SAMPLE CMP_EN TEST_MODE PD DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 EP EN
+ TP5 TP4 TP3 TP2 TP1 TP0 TN5 TN4 TN3 TN2 TN1 TN0 DITHP DITHN] fracsar_from_logic
abridge_result [raw9_d raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d k4_d k3_d k2_d k1_d k0_d
+ corr13_d corr12_d corr11_d corr10_d corr9_d corr8_d corr7_d corr6_d corr5_d corr4_d corr3_d corr2_d corr1_d corr0_d valid_d]
+ [RAW9 RAW8 RAW7 RAW6 RAW5 RAW4 RAW3 RAW2 RAW1 RAW0 K4 K3 K2 K1 K0
+ CORR13 CORR12 CORR11 CORR10 CORR9 CORR8 CORR7 CORR6 CORR5 CORR4 CORR3 CORR2 CORR1 CORR0 VALID] fracsar_from_logic

* ROUTING TO THE BLOCKS
cwsample SAMPLE VSS 10f
cwcmpen CMP_EN VSS 10f
cwtest TEST_MODE VSS 10f
cwpd PD VSS 30f
cwphi1e PHI1E VSS 20f
cwphi1 PHI1 VSS 20f
cwphi2 PHI2 VSS 20f
cwckc CKC VSS 10f

.ends fracsar_top
