* power-up stimulus with the power-up sequencer; quiet and interval held low
.include benches/lib/power_up_supply.spice
xseq clk rst_n preset cal vdd 0 seq_logic
