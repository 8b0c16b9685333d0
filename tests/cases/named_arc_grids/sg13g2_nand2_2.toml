# The named arc's own grid: every slew of grids/sg13g2_nand2_2.toml at its first and
# last load. The named-arc test reads the last load only, and each planted fault that
# changes the netlist simulates these 16 points a deck again in place of 88.
index_1_ns = [0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
index_2_pf = [0.001, 0.6]
