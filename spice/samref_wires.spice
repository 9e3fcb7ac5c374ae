* Estimated wire loads between the core's blocks, plain capacitors to VSS
.subckt samref_wires a b out vbg d1 d2 vss

* The drawn blocks bring their own wiring from extraction (mirror gate line,
* tail and pair sources, Q2 emitters); these are the routes between blocks.
* Pair inputs, kept equal so that no right-half-plane zero comes from B
ca a vss 25f
cb b vss 25f
cout out vss 20f
* VBG runs to the trim switches and the output pin
cvbg vbg vss 40f
cd1 d1 vss 10f
cd2 d2 vss 10f
.ends samref_wires
