* riegroundsram macro: the core with its test inputs tied off until the march controller is placed
.subckt rgs_macro VDD VSS CLK SLEEP TM WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BIST_DONE BIST_PASS

xcore VDD VSS CLK SLEEP TM WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ TEST_LOW TA_LOW TA_LOW TA_LOW TA_LOW TEST_LOW
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 rgs_core

* tie cells: test inputs and flags held low
xtie_test VSS VSS VDD VDD TIE_HI0 TEST_LOW sky130_fd_sc_hd__conb_1
xtie_address VSS VSS VDD VDD TIE_HI1 TA_LOW sky130_fd_sc_hd__conb_1
xtie_done VSS VSS VDD VDD TIE_HI2 BIST_DONE sky130_fd_sc_hd__conb_1
xtie_pass VSS VSS VDD VDD TIE_HI3 BIST_PASS sky130_fd_sc_hd__conb_1
.ends rgs_macro
