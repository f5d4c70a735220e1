* behavioural divide-by-8
.subckt div8 in out vdd vss
Ain [in] [din] beh_adc
Ahigh [vdd] [dhigh] beh_adc
A1 dhigh din null null d1 d1b beh_tff
A2 dhigh d1b null null d2 d2b beh_tff
A3 dhigh d2b null null d3 d3b beh_tff
Aout [d3] [out] beh_dac
.ends div8
