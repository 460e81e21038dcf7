Test case for tests/sizing.test: a deck that runs far past the time limit the test gives it
.include sizing.param
.temp -20
Vvdd vdd 0 dc {vdd_v}
Rload vdd 0 1k
.control
let i = 0
while i < 1e9
  let i = i + 1
end
echo "temp_c = $temp"
.endc
.end
