rimtank behavioural loop
* run from a folder that holds parameters.spice, e.g. a copy of model/nominal.spice
.include parameters.spice

.control
pre_osdi ../build/model/vco.osdi
.endc

.func high(x) {0.5*(1 + tanh((x)/edge_width))}
.func level(v) {high((v) - vdd/2)}
.func conducting(state) {min(1, max(0, ((state) - 0.15)/0.7))}

* reference, and the logic clock at half its rate
* smooth edges, because the breakpoints of a pulse source stall the time step
* ref_step raises the reference frequency by that fraction from ref_step_time on
.func ref_cycles(t) {f_ref*(t - ref_delay + ref_step*max(0, t - ref_step_time))}
Bref ref 0 V={0.5*vdd*(1 + tanh(edge_sharpness*sin(2*pi*ref_cycles(time))))}
Bclk clk 0 V={0.5*vdd*(1 + tanh(edge_sharpness*sin(pi*ref_cycles(time - clk_delay))))}

* the pfd sees the reference pfd_offset late, so the loop rests where the transistor
* pumps' net charge is zero, with fb that much behind ref
Bref_pfd ref_pfd 0 V={0.5*vdd*(1 + tanh(edge_sharpness*sin(2*pi*ref_cycles(time - pfd_offset))))}

* oscillator, divided by 16, and its phase in divided cycles; its tables hold the
* varactors' voltage as the control voltage with the gates at vb
Nvco b0 b1 b2 vti_varactor vtp_varactor vb fb cycles vco_fit

* varactor gates, coupled to the tank (ground at loop frequencies) and biased from vb.
* A fast step on a port divides between the varactor and its coupling capacitor, and
* the gate returns to vb over microseconds, so the gain within the loop's bandwidth is
* below the tables' slope.
Cvar_vti vti gate_vti {cv_vti}
Ccouple_vti gate_vti 0 {cc_vti}
Rbias_vti gate_vti vb {1/gb_vti}
Bvti_varactor vti_varactor 0 V={v(vti) - v(gate_vti) + v(vb)}
Cvar_vtp vtp gate_vtp {cv_vtp}
Ccouple_vtp gate_vtp 0 {cc_vtp}
Rbias_vtp gate_vtp vb {1/gb_vtp}
Bvtp_varactor vtp_varactor 0 V={v(vtp) - v(gate_vtp) + v(vb)}

* preset bypasses each bias resistor, as the cell's 100k paths and switches do at about
* eight times its conductance for a step that both gates of a port share
.param gate_bypass=8
Bbypass_vti 0 gate_vti I={level(v(preset))*gate_bypass*gb_vti*(v(vb) - v(gate_vti))}
Bbypass_vtp 0 gate_vtp I={level(v(preset))*gate_bypass*gb_vtp*(v(vb) - v(gate_vtp))}

* references from zero after reset, with the buffers' low output impedance
Bvp0 vp0 0 V={vp0*(1 - (1 - reference_start)*exp(-time/reference_tau))}
Bvb vb 0 V={vb0*(1 - (1 - reference_start)*exp(-time/reference_tau))}
Bvi0 vi0 0 V={vi0*(1 - (1 - reference_start)*exp(-time/reference_tau))}

* pfd: two master-slave flip-flops with d high, states from 0 to 1
Cup_master up_master 0 1p
Cup up 0 1p
Cdn_master dn_master 0 1p
Cdn dn 0 1p
Bup_master 0 up_master I={1p/state_tau*((1 - level(v(ref_pfd)))*(1 - v(up_master)) - high(v(reset) - 0.5)*v(up_master))}
Bup 0 up I={1p/state_tau*(level(v(ref_pfd))*(1 - high(v(reset) - 0.5))*(v(up_master) - v(up)) - high(v(reset) - 0.5)*v(up))}
Bdn_master 0 dn_master I={1p/state_tau*((1 - level(v(fb)))*(1 - v(dn_master)) - high(v(reset) - 0.5)*v(dn_master))}
Bdn 0 dn I={1p/state_tau*(level(v(fb))*(1 - high(v(reset) - 0.5))*(v(dn_master) - v(dn)) - high(v(reset) - 0.5)*v(dn))}

* reset: set once both are up, after the reset path's delay, and held until both are down
* it is also held while neither pump follows the pfd, which spares the solver the pfd's edges
Creset reset 0 1p
Breset 0 reset I={1p/reset_tau*(max(max(high(v(up) - 0.5)*high(v(dn) - 0.5),
+ (1 - (1 - high(v(up) - 0.05))*(1 - high(v(dn) - 0.05)))*high(v(reset) - 0.5)),
+ min(1, 1 - level(v(cp_en)) + v(forcing))*level(v(hold))) - v(reset))}

* leaks give the held states a dc path at the operating point
Rup_master up_master 0 1g
Rup up 0 1g
Rdn_master dn_master 0 1g
Rdn dn 0 1g
Rreset reset 0 1g

* pump codes and controls as levels
Bcode code 0 V={level(v(p0)) + 2*level(v(p1)) + 4*level(v(p2)) + 8*level(v(p3)) + 16*level(v(p4))}
Bforcing forcing 0 V={max(level(v(force_up)), level(v(force_dn)))}

* proportional pump: charge gain on the pfd's pulses, dc current when forced, stops near the rails
Bprop 0 vtp I={level(v(cp_en))*v(code)*iu_p*(
+ ((1 - v(forcing))*gain_p*conducting(v(up)) + level(v(force_up)))*high(vdd - compliance - v(vtp))
+ - ((1 - v(forcing))*gain_p*conducting(v(dn)) + level(v(force_dn)))*high(v(vtp) - compliance))}

* integral pump, off while held
Bint 0 vti I={(1 - level(v(hold)))*gain_i*ii*(conducting(v(up))*high(vdd - compliance - v(vti)) - conducting(v(dn))*high(v(vti) - compliance))}

* loop filter as in lpf; the varactor networks above are the oscillator's loads on vtp and vti
Xfilter vtp vti vp0 0 model_filter

* vti preset to vi0 through the switch, slewed by the vi0 buffer
Bpreset 0 vti I={level(v(preset))*preset_current*tanh((v(vi0) - v(vti))/(preset_current*preset_ohms))}

.ic v(vti)={vti_start} v(vtp)={reference_start*vp0}
+ v(up_master)=0 v(up)=0 v(dn_master)=0 v(dn)=0 v(reset)=0
.options method=trap reltol=1e-4
.tran {record_step} {stop_time} 0 {max_step}

.control
set num_threads=1
save v(cycles) v(vti) v(vtp) v(b0) v(b1) v(b2) v(p0) v(p1) v(p2) v(p3) v(p4) v(locked) v(cal_fail)
if $?waveforms
  save v(ref) v(fb) v(up) v(dn)
end

* a run whose figures are read once a reference cycle may ease the tolerance
if $?solver_reltol
  option reltol=$solver_reltol
end

* a cold start ends at the first record point with locked asserted; its record is kept on the
* grid of record_step as it runs, because linearize would pad a stopped run out to stop_time
if $?stop_at_lock
  option interp
  stop when v(locked) > $stop_at_lock
end
run

set wr_singlescale
set wr_vecnames
if $?waveforms
  wrdata loop.txt v(ref) v(fb) v(cycles) v(vti) v(vtp) v(up) v(dn)
end
if $?stop_at_lock
  wrdata record.txt v(cycles) v(vti) v(vtp) v(b0) v(b1) v(b2) v(p0) v(p1) v(p2) v(p3) v(p4) v(locked) v(cal_fail)
else
  linearize v(cycles) v(vti) v(vtp) v(b0) v(b1) v(b2) v(p0) v(p1) v(p2) v(p3) v(p4) v(locked) v(cal_fail)
  wrdata record.txt v(cycles) v(vti) v(vtp) v(b0) v(b1) v(b2) v(p0) v(p1) v(p2) v(p3) v(p4) v(locked) v(cal_fail)
end
* batch mode would run the analysis again, with d_cosim's state left from this run
quit
.endc
.end
