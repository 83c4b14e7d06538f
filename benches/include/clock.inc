* 100 MHz clock, first rising edge at 20 ns, reset released at 12 ns
vclk clksource 0 pulse(0 {vddd} 20n 100p 100p 4.9n 10n)
rclk clksource clk 100
vrst rstsource 0 pwl(0 0 12n 0 12.1n {vddd})
rrst rstsource rst_n 100
