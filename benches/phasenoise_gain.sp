* rimtank phase-noise bench: oscillator frequency and its gains from vti, vtp, vb and the tail current
* needs phasenoise.inc in the working folder (models, cells and coil; the bench writes it)
.include phasenoise.inc
.include phasenoise_tank.spice
.option method=trap

vdd vdd 0 dc {vdd}
xtank outp outn tail gmp gmn gpp gpn vdd pn_tank

* a current drawn from the tail past the tail device moves the pair's current
itail_step tail 0 dc 0

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
istart 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

* each run starts from its own operating point, so vb and the varactor gates have settled
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 8p 12n 0 8p
wrdata gain_base.txt v(outp) v(outn) i(v.xtank.vct)
meas tran tail_current avg i(v.xtank.vct) from=8n to=12n
let tail_step = 0.01 * tail_current
set tail_step = "$&tail_step"
reset
alter v.xtank.vti dc = 0.87
tran 8p 12n 0 8p
wrdata gain_vti.txt v(outp) v(outn)
reset
alter v.xtank.vti dc = 0.85
alter v.xtank.vtp dc = 0.87
tran 8p 12n 0 8p
wrdata gain_vtp.txt v(outp) v(outn)
reset
alter v.xtank.vtp dc = 0.85
alter v.xtank.vvb_offset dc = 0.02
tran 8p 12n 0 8p
wrdata gain_vb.txt v(outp) v(outn)
reset
alter v.xtank.vvb_offset dc = 0
alter itail_step dc = $tail_step
tran 8p 12n 0 8p
wrdata gain_tail_up.txt v(outp) v(outn) i(v.xtank.vct)
reset
alter itail_step dc = -$tail_step
tran 8p 12n 0 8p
wrdata gain_tail_down.txt v(outp) v(outn) i(v.xtank.vct)
.endc
.end
