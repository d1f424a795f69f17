* bench surroundings of the whole converter from its operating point: supplies, references
* and bias settled from the start, clock, and a reset released in the third cycle

* supplies
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* references through 50 ohm with 100 pF at the pin
vrefp_src vrefp_s 0 0.5
rrefp vrefp_s vrefp 50
crefp vrefp 0 100p
vcm_src vcm_s 0 0.25
rcm vcm_s vcm 50
ccm vcm 0 100p
vrefn_src vrefn_s 0 0
rrefn vrefn_s vrefn 50
crefn vrefn 0 100p
ibias vdda ibias 2u

* clock and reset
vclk clk_s 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 110n 0 110.2n {vdd})
rrst rst_s rst_n 50
