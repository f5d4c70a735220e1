.include header.spice
.include cells.spice
.include coil.spice

.param supply=1.8 vti=0.85 band=2
.nodeset v(xbias.vn)=0.891105 v(xlpf.vp0)=0.851794 v(xvco.tail)=0.897808
.control
set vti_values = ( 1.35 0.35 0.85 )
set vtp_steps = ( 0.0 0.0 0.15 )
set vectors = ( v(outn) v(outp) v(vti) )
set gate_sweep
.endc
