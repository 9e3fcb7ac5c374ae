* Estimated wire loads between the core's leaves, plain capacitors to VSS
.subckt samref_wires a b out vbg d1 d2 vss

* Every leaf is drawn and brings its own wiring from extraction; these are the
* routes between leaves, which no top-level layout draws yet. The figures allow
* about 0.1 fF per um of met2 over routes of 100 to 400 um.
* Pair inputs, kept equal so that no right-half-plane zero comes from B
ca a vss 25f
cb b vss 25f
* OUT runs from the load to Cc over Rs in the resistor leaf, and to the bias and start-up
cout out vss 30f
* VBG runs to the trim switches and the output pin
cvbg vbg vss 40f
cd1 d1 vss 10f
cd2 d2 vss 10f
.ends samref_wires
