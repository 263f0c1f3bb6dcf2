* halec_seq ports as make seq writes them, for tests/test_macro_layout.py
.subckt halec_seq vdd vss clk_ref en bias_en rst_sum chop_en ready
.ends halec_seq
