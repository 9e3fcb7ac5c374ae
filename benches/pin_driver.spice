* Pin driver, 1 kOhm to the supply or to ground, so that a pin at 1 also
* carries the supply's ripple
.subckt samref_pin_driver vdd pin level=0
rhigh vdd pin {1k/max(level, 1e-9)}
rlow pin 0 {1k/max(1 - level, 1e-9)}
.ends samref_pin_driver
