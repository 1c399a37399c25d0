* cml_div2, extracted by Magic
.subckt cml_div2 vdd vss nbias clk_p clk_n i_p i_n q_p q_n
.ends cml_div2
