* strobe schedule, from the vector file that the deck's model sequence names
asequence [d_wr15 d_wr14 d_wr13 d_wr12 d_wr11 d_wr10 d_wr9 d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0
+ d_smp15 d_smp14 d_smp13 d_smp12 d_smp11 d_smp10 d_smp9 d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1 d_smp0
+ d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_rrst d_cclk d_fast d_mark d_tclk d_rst_n d_start d_write]
+ sequence

* trim logic, co-simulated: built by vlnggen into build/cosim
atrim [d_tclk d_rst_n d_start d_fast d_write d_cmp]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_swap d_busy d_sat
+ d_first6 d_first5 d_first4 d_first3 d_first2 d_first1 d_first0 d_second6 d_second5 d_second4 d_second3
+ d_second2 d_second1 d_second0]
+ trim
.model trim d_cosim simulation="$ROOT/build/cosim/trim.so" delay=100p

* bridges with 150 ps edges, then 200 Ohm for the driver of each line
abridge_strobes [d_wr15 d_wr14 d_wr13 d_wr12 d_wr11 d_wr10 d_wr9 d_wr8 d_wr7 d_wr6 d_wr5 d_wr4 d_wr3 d_wr2 d_wr1 d_wr0
+ d_smp15 d_smp14 d_smp13 d_smp12 d_smp11 d_smp10 d_smp9 d_smp8 d_smp7 d_smp6 d_smp5 d_smp4 d_smp3 d_smp2 d_smp1 d_smp0
+ d_rd15 d_rd14 d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_rrst d_cclk d_fast d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_swap]
+ [s_wr15 s_wr14 s_wr13 s_wr12 s_wr11 s_wr10 s_wr9 s_wr8 s_wr7 s_wr6 s_wr5 s_wr4 s_wr3 s_wr2 s_wr1 s_wr0
+ s_smp15 s_smp14 s_smp13 s_smp12 s_smp11 s_smp10 s_smp9 s_smp8 s_smp7 s_smp6 s_smp5 s_smp4 s_smp3 s_smp2 s_smp1 s_smp0
+ s_rd15 s_rd14 s_rd13 s_rd12 s_rd11 s_rd10 s_rd9 s_rd8 s_rd7 s_rd6 s_rd5 s_rd4 s_rd3 s_rd2 s_rd1 s_rd0
+ s_rrst s_cclk s_fast s_code6 s_code5 s_code4 s_code3 s_code2 s_code1 s_code0 s_half s_swap]
+ strobe
abridge_watched [d_mark d_busy d_sat d_first6 d_first5 d_first4 d_first3 d_first2 d_first1 d_first0 d_second6 d_second5 d_second4 d_second3 d_second2 d_second1 d_second0]
+ [mark busy sat first6 first5 first4 first3 first2 first1 first0 second6 second5 second4 second3 second2 second1 second0]
+ strobe
.model strobe dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)

r_wr15 s_wr15 wr15 200
r_wr14 s_wr14 wr14 200
r_wr13 s_wr13 wr13 200
r_wr12 s_wr12 wr12 200
r_wr11 s_wr11 wr11 200
r_wr10 s_wr10 wr10 200
r_wr9 s_wr9 wr9 200
r_wr8 s_wr8 wr8 200
r_wr7 s_wr7 wr7 200
r_wr6 s_wr6 wr6 200
r_wr5 s_wr5 wr5 200
r_wr4 s_wr4 wr4 200
r_wr3 s_wr3 wr3 200
r_wr2 s_wr2 wr2 200
r_wr1 s_wr1 wr1 200
r_wr0 s_wr0 wr0 200
r_smp15 s_smp15 smp15 200
r_smp14 s_smp14 smp14 200
r_smp13 s_smp13 smp13 200
r_smp12 s_smp12 smp12 200
r_smp11 s_smp11 smp11 200
r_smp10 s_smp10 smp10 200
r_smp9 s_smp9 smp9 200
r_smp8 s_smp8 smp8 200
r_smp7 s_smp7 smp7 200
r_smp6 s_smp6 smp6 200
r_smp5 s_smp5 smp5 200
r_smp4 s_smp4 smp4 200
r_smp3 s_smp3 smp3 200
r_smp2 s_smp2 smp2 200
r_smp1 s_smp1 smp1 200
r_smp0 s_smp0 smp0 200
r_rd15 s_rd15 rd15 200
r_rd14 s_rd14 rd14 200
r_rd13 s_rd13 rd13 200
r_rd12 s_rd12 rd12 200
r_rd11 s_rd11 rd11 200
r_rd10 s_rd10 rd10 200
r_rd9 s_rd9 rd9 200
r_rd8 s_rd8 rd8 200
r_rd7 s_rd7 rd7 200
r_rd6 s_rd6 rd6 200
r_rd5 s_rd5 rd5 200
r_rd4 s_rd4 rd4 200
r_rd3 s_rd3 rd3 200
r_rd2 s_rd2 rd2 200
r_rd1 s_rd1 rd1 200
r_rd0 s_rd0 rd0 200
r_rrst s_rrst rrst 200
r_cclk s_cclk cclk 200
r_fast s_fast fast 200
r_code6 s_code6 code6 200
r_code5 s_code5 code5 200
r_code4 s_code4 code4 200
r_code3 s_code3 code3 200
r_code2 s_code2 code2 200
r_code1 s_code1 code1 200
r_code0 s_code0 code0 200
r_half s_half half 200
r_swap s_swap swap 200

* comparator decision into the logic
acompare [cmp] [d_cmp] decision
.model decision adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
