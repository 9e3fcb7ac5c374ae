SAMREF OTA load mirror current error at a quarter microamp
.include ../spice/samref_ota_load.spice

* DIODE SIDE
* Half of the 0.5 uA tail, as the pair delivers it when balanced
ida 0 da dc 0.25u

* OUTPUT SIDE
* OUT follows DA, so that both load devices see the same drain voltage
eout outsrc 0 da 0 1
vout outsrc out dc 0

* N0 DRAIN
vvg vg 0 dc 0.6

xdut da out vg 0 samref_ota_load

* RECORD
* A second copy with OUT at its level in the op bench at tt (27 C), slow_cold
* (-40 C) and fast_hot (125 C), picked by the corner's temperature, for N0's current
idarec 0 darec dc 0.25u
boutrec outrec 0 v = temper < 0 ? 0.6091 : (temper > 100 ? 0.4953 : 0.5565)
vvgrec vgrec 0 dc 0.6
xrecord darec outrec vgrec 0 samref_ota_load

.control
set num_threads=1
op
let da_v = v(da)
if da_v < 0.2
  echo load bench: the diode side carries no current
  quit 1
end
let out_ua = i(vout)*1e6
let error_pct = 100*(i(vout)/0.25e-6 - 1)
let n0_ua = -i(vvgrec)*1e6
print da_v out_ua n0_ua
print error_pct
.endc
.end
