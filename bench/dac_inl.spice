* dac_inl: group and top-plate capacitances of sar_cdac_array for the linearity of its transfer

.param vcm=0.75

* PORTS
* Every port sits on its own source, so that each AC run drives one port and
* reads the charging current of both top plates. Only ports are probed, which
* keeps the deck valid for the extracted array.
vtopp topp 0 dc {vcm} ac 0
vtopn topn 0 dc {vcm} ac 0
vbp9 bp9 0 dc {vcm} ac 0
vbp8 bp8 0 dc {vcm} ac 0
vbp7 bp7 0 dc {vcm} ac 0
vbp6 bp6 0 dc {vcm} ac 0
vbp5 bp5 0 dc {vcm} ac 0
vbp4 bp4 0 dc {vcm} ac 0
vbp3 bp3 0 dc {vcm} ac 0
vbp2 bp2 0 dc {vcm} ac 0
vbp1 bp1 0 dc {vcm} ac 0
vbp0 bp0 0 dc {vcm} ac 0
vbpe bpe 0 dc {vcm} ac 0
vbn9 bn9 0 dc {vcm} ac 0
vbn8 bn8 0 dc {vcm} ac 0
vbn7 bn7 0 dc {vcm} ac 0
vbn6 bn6 0 dc {vcm} ac 0
vbn5 bn5 0 dc {vcm} ac 0
vbn4 bn4 0 dc {vcm} ac 0
vbn3 bn3 0 dc {vcm} ac 0
vbn2 bn2 0 dc {vcm} ac 0
vbn1 bn1 0 dc {vcm} ac 0
vbn0 bn0 0 dc {vcm} ac 0
vbne bne 0 dc {vcm} ac 0
* trim and dither plates, held as the drivers hold them while converting
vbpt5 bpt5 0 dc {vcm} ac 0
vbpt4 bpt4 0 dc {vcm} ac 0
vbpt3 bpt3 0 dc {vcm} ac 0
vbpt2 bpt2 0 dc {vcm} ac 0
vbpt1 bpt1 0 dc {vcm} ac 0
vbpt0 bpt0 0 dc {vcm} ac 0
vbpd bpd 0 dc {vcm} ac 0
vbnt5 bnt5 0 dc {vcm} ac 0
vbnt4 bnt4 0 dc {vcm} ac 0
vbnt3 bnt3 0 dc {vcm} ac 0
vbnt2 bnt2 0 dc {vcm} ac 0
vbnt1 bnt1 0 dc {vcm} ac 0
vbnt0 bnt0 0 dc {vcm} ac 0
vbnd bnd 0 dc {vcm} ac 0

xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bpt5 bpt4 bpt3 bpt2 bpt1 bpt0 bpd
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne bnt5 bnt4 bnt3 bnt2 bnt1 bnt0 bnd 0 sar_cdac_array

.control
set num_threads=1
let omega = 2*pi*1e6

* groups to both top plates
foreach port bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpe bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bne
  alter v$port acmag=1
  ac lin 1 1e6 1e6
  let cap_{$port}_topp = abs(imag(i(vtopp)))/omega
  let cap_{$port}_topn = abs(imag(i(vtopn)))/omega
  print cap_{$port}_topp cap_{$port}_topn
  alter v$port acmag=0
end

* totals, every other port held
foreach top topp topn
  alter v$top acmag=1
  ac lin 1 1e6 1e6
  let cap_total_{$top} = abs(imag(i(v$top)))/omega
  print cap_total_{$top}
  alter v$top acmag=0
end
.endc

.end
