* behavioural tri-state PFD
.subckt pfd ref fb up upb dn dnb vdd vss
Ain [ref fb vdd] [dref dfb dhigh] beh_adc
Aup dhigh dref null reset dup dupb beh_dff
Adn dhigh dfb null reset ddn ddnb beh_dff
Areset [dup ddn] reset beh_reset
Aout [dup dupb ddn ddnb] [up upb dn dnb] beh_dac
.ends pfd
