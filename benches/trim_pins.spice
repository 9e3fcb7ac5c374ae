* Trim pin drivers for code 0 to 31 (default: mid code), 1 kOhm to the supply or
* to ground, so that a bit at 1 also carries the supply's ripple
.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

.subckt samref_pin_driver vdd pin level=0
rhigh vdd pin {1k/max(level, 1e-9)}
rlow pin 0 {1k/max(1 - level, 1e-9)}
.ends samref_pin_driver

xd4 vdd trim4 samref_pin_driver level={bit4}
xd3 vdd trim3 samref_pin_driver level={bit3}
xd2 vdd trim2 samref_pin_driver level={bit2}
xd1 vdd trim1 samref_pin_driver level={bit1}
xd0 vdd trim0 samref_pin_driver level={bit0}
