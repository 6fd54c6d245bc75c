* 1 MHz clock and the reset, each through 1 kohm with 5 ns edges
VCLK clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK clk_src clk 1k
RRST rst_src rst_n 1k
CDONE done 0 5f
