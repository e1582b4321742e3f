* Bench sources and external parts

* Supply source impedance
rsup vsup vin 1

* Bias current with its shunt
vbs vbs 0 {vdd}
ibs vbs ibias 10u
rbs ibias 0 10meg

* Clock with 1 ns edges through 500 Ohm
vck ck 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rck ck clk 500

* Reference through 10 kOhm
vrf vrf 0 {vref}
rrf vrf vref 10k

* Flying and output capacitors, outside the core
xcf cft cfb cap_cmim w=447u l=447u
xcfp cfb 0 cparasitic c=1.3p
xcout vout 0 cap_cmim w=816.5u l=816.5u
