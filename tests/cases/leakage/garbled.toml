[lm_mux2_1]
kit = ["sg13g2_mux2_1"
drive = "sg13g2_inv_1"
