* behavioural reference buffer and clock divider
.subckt refbuf ref refo clk vdd vss
Ain [ref] [dref] beh_adc
Ahigh [vdd] [dhigh] beh_adc
Adiv dhigh dref null null dclk dclkb beh_tff
Aout [dref dclk] [refo clk] beh_dac
.ends refbuf
