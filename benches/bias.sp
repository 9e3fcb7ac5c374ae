SAMREF OTA tail bias current at the core's operating point
.include ../spice/samref_bias.spice

vsup vdd 0 dc {vdd}

* OPERATING POINT
* OUT and the tail node at their levels in the op bench at tt (27 C), slow_cold
* (-40 C) and fast_hot (125 C), picked by the corner's temperature
bout out 0 v = temper < 0 ? 0.6091 : (temper > 100 ? 0.4953 : 0.5565)
btail tref 0 v = temper < 0 ? 1.4029 : (temper > 100 ? 0.6604 : 1.0851)
etail drive 0 tref 0 1
vtail t drive dc 0

xdut vdd out t 0 samref_bias

.control
set num_threads=1
op
let tail_ua = i(vtail)*1e6
print tail_ua
.endc
.end
