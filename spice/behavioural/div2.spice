* behavioural CML divide-by-2
.subckt div2 inp inn outp outn ibias vdd vss
Bclk clk vss V={0.5*v(vdd,vss)*(1 + tanh(20*v(inp,inn)))}
Aclk [clk] [dclk] beh_adc
Adiv dhigh dclk null null dq dqb beh_tff
Ahigh [vdd] [dhigh] beh_adc
Aout [dq dqb] [q qb] beh_dac
Bp outp vss V={v(vdd,vss) - 0.2 - 0.2*tanh(5*(v(qb,vss) - 0.5*v(vdd,vss)))}
Bn outn vss V={v(vdd,vss) - 0.2 - 0.2*tanh(5*(v(q,vss) - 0.5*v(vdd,vss)))}
Rbias ibias vss 7k
.ends div2
