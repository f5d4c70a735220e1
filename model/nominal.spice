* nominal parameters: the idealised oscillator of vco.va (bands 41 MHz apart about 2.5 GHz,
* Kvi 150 MHz/V, Kvp 240 MHz/V), pumps at their design currents, and a loop filter of plain
* R and C at the design values. Not a fit to any corner.
.param vdd=1.8
.param f_ref=156.25e6 ref_delay=-500p clk_delay=0.2n ref_step=0 ref_step_time=0
.param edge_sharpness=22.4 edge_width=0.02
.param state_tau=20p reset_tau=100p compliance=0.15 pfd_offset=0

* pumps: proportional unit current per code step, integral current, charge over dc gains
.param iu_p=15.625u gain_p=1 ii=80u gain_i=1

* references, their settling from zero, the vti preset path, oscillator loads
.param vp0=0.85 vi0=0.85 vb0=1.15 reference_tau=0.2u reference_start=1
.param preset_ohms=1k preset_current=80u
* varactor gates: each port's two gates, 2.8 pF (vti) and 4.3 pF (vtp) coupling and 1.02 Mohm bias each
.param cc_vti=5.5p gb_vti=1.96u cv_vti=2.05p cc_vtp=8.5p gb_vtp=1.96u cv_vtp=1.01p

* codes and run
.param band=4 ptrim=14 vti_start=0.713 enable_time=20n
.param record_step=5n stop_time=3u max_step=100p

.control
set waveforms
.endc

.model vco_fit vco vdd=1.8

.subckt model_filter vtp vti vp0 vss
R1 vp0 vtp 3.6k
C3 vtp vss 3p
C1 vti vss 24p
.ends model_filter

.include held.spice
