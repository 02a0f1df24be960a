* trim pins of a whole-regulator bench: vccd up, reset held through start-up, no write.
* Icarus sees no edge from a reset that is low from time zero, so rst_n starts
* high for 20 ns and then falls, as a power-on reset that asserts once vccd is up.
.param trim_release=1.2m

vvccd vccd 0 {vccd}
vclk clk_source 0 0
rclk clk_source trim_clk 1k
vrst_n rst_n_source 0 pwl(0 {vccd} 20n {vccd} 25n 0 {trim_release} 0 {trim_release+5n} {vccd})
rrst_n rst_n_source trim_rst_n 1k
vwe we_source 0 0
rwe we_source trim_we 1k
vcode code_source 0 0
rcode4 code_source trim_code4 1k
rcode3 code_source trim_code3 1k
rcode2 code_source trim_code2 1k
rcode1 code_source trim_code1 1k
rcode0 code_source trim_code0 1k
