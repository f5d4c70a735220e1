rimtank logic in d_cosim against a band-coded oscillator, no phase loop
* run from the project root after make cosim-logic: ngspice -b model/logic_demo.sp

.param vdd=1.8 fref=156.25meg band_step=41meg gain=221meg target_band=5
.include spice/logic.spice
.model rimtank_logic_sim d_cosim simulation="build/logic/rimtank_logic_cosim.so" delay=300p

Vdd vdd 0 {vdd}

* reference clock halved, smooth so it sets no breakpoints
Bclk clk 0 V={0.5*vdd*(1 + tanh(20*sin(pi*fref*time)))}
Vrst rst_n 0 pwl(0 0 100n 0 110n {vdd})
Vreg reg 0 0

* oscillator divided by 16: frequency from the band code and the forced pump
Bband band 0 V={u(v(b0)-0.5*vdd) + 2*u(v(b1)-0.5*vdd) + 4*u(v(b2)-0.5*vdd)}
Bcode code 0 V={u(v(p0)-0.5*vdd) + 2*u(v(p1)-0.5*vdd) + 4*u(v(p2)-0.5*vdd) + 8*u(v(p3)-0.5*vdd) + 16*u(v(p4)-0.5*vdd)}
Bforce force 0 V={u(v(cp_en)-0.5*vdd)*(u(v(force_up)-0.5*vdd) - u(v(force_dn)-0.5*vdd))}
Bfreq freq 0 V={(2.5g + band_step*(v(band) - target_band) + gain/16*v(code)*v(force))/16}
Bphase 0 phase I={v(freq)}
Cphase phase 0 1
.ic v(phase)=0
Bfb fb 0 V={0.5*vdd*(1 + tanh(20*sin(2*pi*v(phase))))}

Xlogic clk rst_n fb reg reg reg reg reg reg reg reg reg reg reg reg reg
+ b0 b1 b2 p0 p1 p2 p3 p4 hold preset force_up force_dn cp_en pd locked lol cal_fail
+ r7 r6 r5 r4 r3 r2 r1 r0 0 rimtank_logic

.control
set num_threads=1
tran 1n 66u 0 0.4n
let last = length(time) - 1
let band_end = v(band)[last]
let ptrim_end = v(code)[last]
let locked_end = v(locked)[last] gt 0.9
let cal_fail_end = v(cal_fail)[last] gt 0.9
let preset_end = v(preset)[last] gt 0.9
echo band = $&band_end
echo ptrim = $&ptrim_end
echo locked = $&locked_end
echo cal_fail = $&cal_fail_end
echo preset = $&preset_end
wrdata build/logic/logic_demo.txt v(band) v(code) v(preset) v(force) v(locked) v(cal_fail)
quit
.endc
.end
