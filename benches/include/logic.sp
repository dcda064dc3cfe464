* calibration logic in Icarus through d_cosim, 25 MHz clock, reset released at 220 ns, mid-way through a low clock phase
vclock clocksrc vss pulse(0 {vdd} 0 0.2n 0.2n 19.8n 40n)
rclock clocksrc clock 1k
cclock clock vss 5f
vreset resetsrc vss pwl(0 0 220n 0 220.2n {vdd})
rreset resetsrc reset_n 1k
creset reset_n vss 5f

aadc [clock reset_n powerdown decision data_raw] [clock_d reset_n_d powerdown_d decision_d data_raw_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
* d_cosim takes the ports in declaration order, inputs and outputs apart, each vector MSB first
alogic [clock_d reset_n_d powerdown_d decision_d data_raw_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d half_d swap_d compare_d settle_d done_d
+ ltrim6_d ltrim5_d ltrim4_d ltrim3_d ltrim2_d ltrim1_d ltrim0_d trimmed_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=200p
adac [code5_d code4_d code3_d code2_d code1_d code0_d half_d swap_d compare_d settle_d done_d
+ ltrim6_d ltrim5_d ltrim4_d ltrim3_d ltrim2_d ltrim1_d ltrim0_d trimmed_d]
+ [code5_o code4_o code3_o code2_o code1_o code0_o half_o swap_o compare_o settle_o done
+ ltrim6_o ltrim5_o ltrim4_o ltrim3_o ltrim2_o ltrim1_o ltrim0_o trimmed_o] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* output drivers of about 1 kohm
rcode5 code5_o code5 1k
rcode4 code4_o code4 1k
rcode3 code3_o code3 1k
rcode2 code2_o code2 1k
rcode1 code1_o code1 1k
rcode0 code0_o code0 1k
rhalf half_o half 1k
rcompare compare_o compare 1k
rswap swap_o swap 1k
rsettle settle_o settle 1k
rltrim6 ltrim6_o ltrim6 1k
rltrim5 ltrim5_o ltrim5 1k
rltrim4 ltrim4_o ltrim4 1k
rltrim3 ltrim3_o ltrim3 1k
rltrim2 ltrim2_o ltrim2 1k
rltrim1 ltrim1_o ltrim1 1k
rltrim0 ltrim0_o ltrim0 1k
rtrimmed trimmed_o trimmed 1k
