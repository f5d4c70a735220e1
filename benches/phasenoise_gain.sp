* rimtank phase-noise bench: oscillator frequency and its gains from vti, vtp and vb
* needs phasenoise.inc in the working folder (models, cells and coil; the bench writes it)
.include phasenoise.inc
.include phasenoise_tank.spice
.option method=trap

vdd vdd 0 dc {vdd}
xtank outp outn tail gmp gmn gpp gpn vdd pn_tank

* start-up kick, since a balanced tank at its operating point never starts in a noiseless run
istart 0 outp pulse(0 300u 0.2n 20p 20p 100p 1)

* each run starts from its own operating point, so vb and the varactor gates have settled;
* the carrier is taken at the kick run's time step, the gains as differences at a longer one
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 2p
wrdata gain_carrier.txt v(outp) v(outn)
reset
tran 8p 12n 0 8p
wrdata gain_base.txt v(outp) v(outn)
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
.endc
.end
