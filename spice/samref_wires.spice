* Estimated wire loads of the core nets, plain capacitors to VSS
.subckt samref_wires vg a b out t vbg e2 d1 d2 vss

* Mirror gate line runs across P0 to P3
cvg vg vss 40f
* Pair inputs, kept equal so that no right-half-plane zero comes from B
ca a vss 25f
cb b vss 25f
cout out vss 20f
ct t vss 15f
* VBG runs to the trim switches and the output pin
cvbg vbg vss 40f
ce2 e2 vss 20f
cd1 d1 vss 10f
cd2 d2 vss 10f
.ends samref_wires
