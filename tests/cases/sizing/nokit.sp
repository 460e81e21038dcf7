Test case for tests/sizing.test: a deck whose model library does not exist, so ngspice exits non-zero
.include sizing.param
.lib nokit.lib mos_ss
.temp -20
Vvdd vdd 0 dc {vdd_v}
Rload vdd 0 1k
.control
op
echo "temp_c = $temp"
.endc
.end
