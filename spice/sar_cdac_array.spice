* sar_cdac_array

* UNIT AND BINARY GROUPS
* The 1.5 um square unit gives about 5.4 fF and 0.28 % mismatch sigma.
* C0 is the capm plate (comparator side), C1 the met3 plate (driven side).
* Groups are built from halves so that every unit stays its own instance
* and draws its own mismatch.
.subckt sar_cdac_u1 T B VSS
xc T B sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends sar_cdac_u1

.subckt sar_cdac_u2 T B VSS
x1 T B VSS sar_cdac_u1
x2 T B VSS sar_cdac_u1
.ends sar_cdac_u2

.subckt sar_cdac_u4 T B VSS
x1 T B VSS sar_cdac_u2
x2 T B VSS sar_cdac_u2
.ends sar_cdac_u4

.subckt sar_cdac_u8 T B VSS
x1 T B VSS sar_cdac_u4
x2 T B VSS sar_cdac_u4
.ends sar_cdac_u8

.subckt sar_cdac_u16 T B VSS
x1 T B VSS sar_cdac_u8
x2 T B VSS sar_cdac_u8
.ends sar_cdac_u16

.subckt sar_cdac_u32 T B VSS
x1 T B VSS sar_cdac_u16
x2 T B VSS sar_cdac_u16
.ends sar_cdac_u32

.subckt sar_cdac_u64 T B VSS
x1 T B VSS sar_cdac_u32
x2 T B VSS sar_cdac_u32
.ends sar_cdac_u64

.subckt sar_cdac_u128 T B VSS
x1 T B VSS sar_cdac_u64
x2 T B VSS sar_cdac_u64
.ends sar_cdac_u128

.subckt sar_cdac_u256 T B VSS
x1 T B VSS sar_cdac_u128
x2 T B VSS sar_cdac_u128
.ends sar_cdac_u256

.subckt sar_cdac_u512 T B VSS
x1 T B VSS sar_cdac_u256
x2 T B VSS sar_cdac_u256
.ends sar_cdac_u512

* ONE SIDE
* 512 down to 1 and the extra unit E (1024 units, all sampled), then the trim groups
* 32 down to 1 and the dither unit, which are never sampled
.subckt sar_cdac_side T B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BE BT5 BT4 BT3 BT2 BT1 BT0 BD VSS
x9 T B9 VSS sar_cdac_u512
x8 T B8 VSS sar_cdac_u256
x7 T B7 VSS sar_cdac_u128
x6 T B6 VSS sar_cdac_u64
x5 T B5 VSS sar_cdac_u32
x4 T B4 VSS sar_cdac_u16
x3 T B3 VSS sar_cdac_u8
x2 T B2 VSS sar_cdac_u4
x1 T B1 VSS sar_cdac_u2
x0 T B0 VSS sar_cdac_u1
xe T BE VSS sar_cdac_u1
xt5 T BT5 VSS sar_cdac_u32
xt4 T BT4 VSS sar_cdac_u16
xt3 T BT3 VSS sar_cdac_u8
xt2 T BT2 VSS sar_cdac_u4
xt1 T BT1 VSS sar_cdac_u2
xt0 T BT0 VSS sar_cdac_u1
xd T BD VSS sar_cdac_u1
.ends sar_cdac_side

* ARRAY
.subckt sar_cdac_array TOPP TOPN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPE
+ BPT5 BPT4 BPT3 BPT2 BPT1 BPT0 BPD
+ BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNE
+ BNT5 BNT4 BNT3 BNT2 BNT1 BNT0 BND VSS
xp TOPP BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPE BPT5 BPT4 BPT3 BPT2 BPT1 BPT0 BPD VSS sar_cdac_side
xn TOPN BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNE BNT5 BNT4 BNT3 BNT2 BNT1 BNT0 BND VSS sar_cdac_side
.ends sar_cdac_array
