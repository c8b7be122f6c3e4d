* riegroundsram macro: the core with the march c- controller co-simulated in verilator
.subckt rgs_macro VDD VSS CLK SLEEP TM WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BIST_DONE BIST_PASS

xcore VDD VSS CLK SLEEP TM WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TWE TA0 TA1 TA2 TA3 TD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 rgs_core

* controller: rgs_bist_cosim's vectors, most significant bit first
abist_in [CLK TM Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0]
+ [clk_d tm_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] rgs_bist_adc
abist [clk_d tm_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [ta3_d ta2_d ta1_d ta0_d td_d twe_d done_d pass_d] rgs_bist_cosim
abist_out [ta3_d ta2_d ta1_d ta0_d td_d twe_d done_d pass_d]
+ [TA3 TA2 TA1 TA0 TD TWE BIST_DONE BIST_PASS] rgs_bist_dac

* every xspice delay defaults to 1 ns
.model rgs_bist_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model rgs_bist_cosim d_cosim(simulation="$ROOT/build/cosim/rgs_bist_cosim.so" delay=100p)
.model rgs_bist_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.ends rgs_macro
