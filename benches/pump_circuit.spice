* bias and both pumps of the pump decks, included after pump_drive.spice so that a mismatch sample
* draws the same devices in each. ptrim, load_vtp and load_vti come from the deck's setup include.
* The loop filter is in pump_filter.spice, since the static, charge and dc decks hold both outputs and need none.

Xbias vss ivco idiv iref_p iref_i vdd vss bias
Xprop up upb dn dnb p0 p1 p2 p3 p4 force_up force_dn en vtp_pump iref_p vdd vss cp_prop
Xint up upb dn dnb hold vti_pump iref_i vdd vss cp_int

* the vco's control ports as loads measured in the vco deck. With the vco cell itself in
* these decks, gmin stepping drives its varactor model out of range (cosh) and the run fails.
Cvco_vtp vtp 0 {load_vtp}
Cvco_vti vti 0 {load_vti}

* bias inputs of the vco and div2, which are not in these decks
Xivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
Xidiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 l=0.3 w=8 nf=4 mult=1 m=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

Vprop_meter vtp_pump vtp 0
Vint_meter vti_pump vti 0

* proportional pump code
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n + 1))}
Vp0 p0 0 {bit(ptrim, 0)*vdd}
Vp1 p1 0 {bit(ptrim, 1)*vdd}
Vp2 p2 0 {bit(ptrim, 2)*vdd}
Vp3 p3 0 {bit(ptrim, 3)*vdd}
Vp4 p4 0 {bit(ptrim, 4)*vdd}
Ven en 0 {vdd}

* without a starting point for the control nodes, gmin stepping wanders and fails
.nodeset v(vtp)=0.85 v(vti)=0.85
.option itl1=500 itl2=500
