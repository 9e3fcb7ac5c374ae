* Phases and stimulus of the trim comparator, as the sequencer drives it.
* A deck that includes this file may set any of these parameters again after the
* include: ngspice keeps the last definition.

* The latch decides within a nanosecond of its clock edge. With ngspice's default
* trtol of 7 the solver steps across that edge and a 20 mV decision came out
* either way; trtol=1 resolves it.
.option trtol=1

* PARAMETERS
.param fclk=4meg
.param vtrim_level=1.20155
.param stair_from=-0.5m          $ VREF source at the first counted period, from VTRIM
.param stair_step=25u
.param stair_steps=40
.param warm_periods=3            $ periods at the first level after ON rises, not counted
.param t_on=20u                  $ ON low before this, with the idle phases
.param t_edge=5n
.param t_cq=1n                   $ clock to output of the sequencer's registers

* DERIVED TIMES
.param t_clock={1/fclk}
.param t_period={16*t_clock}
.param t_start={t_on + t_cq}
.param t_stop={t_start + (warm_periods + stair_steps)*t_period + t_clock}
.csparam t_clock={t_clock}
.csparam t_period={t_period}
.csparam t_start={t_start}
.csparam t_stop={t_stop}
.csparam warm_periods={warm_periods}
.csparam stair_steps={stair_steps}
.csparam stair_from={stair_from}
.csparam stair_step={stair_step}
.csparam vtrim_level={vtrim_level}

* PHASES
* Clock k = 0..15 of a period: AZ for k = 0..3, REF for k = 0..6, LATCH for
* k = 13..14. Idle before t_start: ON low, AZ and REF high, LATCH low. Each
* register output reaches its net through 1 kOhm.
von on_drive 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} 1 2)
vaz az_drive 0 pulse({vdd} 0 {t_start + 4*t_clock} {t_edge} {t_edge} {12*t_clock - t_edge} {t_period})
vref ref_drive 0 pulse({vdd} 0 {t_start + 7*t_clock} {t_edge} {t_edge} {9*t_clock - t_edge} {t_period})
vlatch latch_drive 0 pulse(0 {vdd} {t_start + 13*t_clock} {t_edge} {t_edge} {2*t_clock - t_edge} {t_period})
ron on_drive on 1k
raz az_drive az 1k
rref ref_drive ref 1k
rlatch latch_drive latch 1k

* VTRIM
* Test equipment through 1 kOhm
vvtrim vtrim_drive 0 {vtrim_level}
rvtrim vtrim_drive vtrim 1k

* VREF
* A staircase, one level a period, stepping at the period's first clock while REF
* holds the plate off VREF; the core's output resistance and load rows behind it
bstair stair 0 v = {vtrim_level + stair_from} + {stair_step}*max(0, floor((time - {t_start})/{t_period}) - {warm_periods})
rvref stair vref 250k
cvref vref 0 2p
