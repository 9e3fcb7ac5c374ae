* Trim pin drivers for code 0 to 31 (default: mid code)
.param code=16
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

.include pin_driver.spice

xd4 vdd trim4 samref_pin_driver level={bit4}
xd3 vdd trim3 samref_pin_driver level={bit3}
xd2 vdd trim2 samref_pin_driver level={bit2}
xd1 vdd trim1 samref_pin_driver level={bit1}
xd0 vdd trim0 samref_pin_driver level={bit0}
