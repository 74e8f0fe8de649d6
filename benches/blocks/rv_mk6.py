from rv_gen import deck
# slow CLK edges (10 ns 0-100%) and 45% duty, steady running; then pump_on edges on the slow edges
deck("slowclk", 1500, (0, [(60, 1), (1030, 0), (1081, 1), (1235, 0), (1360, 1)]), (0, [(50, 1)]),
     clk="PULSE(0 {vdd} 10n 10n 10n 35n 100n)",
     note="CLK with 10 ns edges and ~45% duty; pump_on edges at mid CLK ramps")
