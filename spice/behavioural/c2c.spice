* behavioural CML-to-CMOS converter
.subckt c2c inp inn out outb vdd vss
Bout out_drive vss V={0.5*v(vdd,vss)*(1 + tanh(20*v(inp,inn)))}
Boutb outb_drive vss V={0.5*v(vdd,vss)*(1 - tanh(20*v(inp,inn)))}
Rout out_drive out 100
Routb outb_drive outb 100
Cin inp vss 20f
Cinb inn vss 20f
.ends c2c
