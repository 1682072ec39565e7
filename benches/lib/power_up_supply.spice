* power-up stimulus: supply ramp, 4.096 kHz clock, reset release at 3 ms
* The clock starts at 1.5 ms, once the supply is up, as the chip's own clock
* would. An edge into the unpowered readout stalled the fast_hot transient.
* Clock and reset pass a 50 Ohm source and 0.2 pF before the logic bridges.
* Gear integration: the trapezoidal rule lost its step in the supply ramp
* with a forced array offset.
.param t_rst=3m
.option method=gear
vsup vsrc 0 pwl(0 0 1m {vdd})
* The clock ends with its last full period before t_clk_stop. It is stopped
* by its pulse count, because a source that keeps its edges sets time steps
* at each of them even while no node follows it.
.param t_clk_stop=1e3
.param clk_pulses={floor((t_clk_stop - 1.5m - 122.09u) / 244.140625u) + 1}
vclk clk_src 0 pulse(0 {vdd} 1.5m 20n 20n 122.05u 244.140625u {clk_pulses})
rclk clk_src clk 50 noisy=0
cclk clk 0 0.2p
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+1u} {vdd})
rrst rst_src rst_n 50 noisy=0
crst rst_n 0 0.2p
