* rimtank phase-noise bench: impulse sensitivity from charge kicks into outp and into the tail
* needs phasenoise.inc in the working folder, with the period t0 and the kick charges qtank and qtail
.include phasenoise.inc
.include phasenoise_tank.spice
.option method=trap

* kick trains: a slot of eight periods plus a share of one, so the kicks walk once around the cycle
.param kicks_tank=20 kicks_tail=10 tsettle=7.5n width=6p edge=4p
.param slot_tank={8*t0 + t0/kicks_tank} slot_tail={8*t0 + t0/kicks_tail}
.param start_tail={tsettle + kicks_tank*slot_tank}
.param tstop={start_tail + kicks_tail*slot_tail + t0}
.csparam tstop={tstop}

vdd vdd 0 dc {vdd}
xtank outp outn tail gmp gmn gpp gpn vdd pn_tank

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
istart 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

ikick_tank 0 outp pulse(0 {qtank/(width + edge)} {tsettle} {edge} {edge} {width} {slot_tank} {kicks_tank})
ikick_tail 0 tail pulse(0 {qtail/(width + edge)} {start_tail} {edge} {edge} {width} {slot_tail} {kicks_tail})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p $&tstop 0 2p
wrdata kick.txt v(outp) v(outn) v(tail)
.endc
.end
