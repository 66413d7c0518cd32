* phase register on Icarus, as the benches see it
* The deck defines the models to_logic, to_analog and phase_register, because only the deck knows
* $ROOT and vdd.
.subckt register_pins strobe rst_n phase3 phase2 phase1 phase0
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 neg_i neg_q

* input pin load
crst rst_n 0 5f
cstrobe strobe 0 5f
cp0 phase0 0 5f
cp1 phase1 0 5f
cp2 phase2 0 5f
cp3 phase3 0 5f

ain [strobe rst_n phase3 phase2 phase1 phase0] [d_strobe d_rst_n d_p3 d_p2 d_p1 d_p0] to_logic
areg [d_strobe d_rst_n d_p3 d_p2 d_p1 d_p0]
+ [d_si3 d_si2 d_si1 d_si0 d_sq3 d_sq2 d_sq1 d_sq0 d_neg_i d_neg_q] phase_register
aout [d_si3 d_si2 d_si1 d_si0 d_sq3 d_sq2 d_sq1 d_sq0 d_neg_i d_neg_q]
+ [reg_si3 reg_si2 reg_si1 reg_si0 reg_sq3 reg_sq2 reg_sq1 reg_sq0 neg_i neg_q] to_analog

* output drive
rsi0 reg_si0 seg_i0 200
rsi1 reg_si1 seg_i1 200
rsi2 reg_si2 seg_i2 200
rsi3 reg_si3 seg_i3 200
rsq0 reg_sq0 seg_q0 200
rsq1 reg_sq1 seg_q1 200
rsq2 reg_sq2 seg_q2 200
rsq3 reg_sq3 seg_q3 200
.ends register_pins
