oshtia res_noise: a lone res_high_po against 4kT/R in .noise
vin a 0 dc 1 ac 1
xr a b 0 sky130_fd_pr__res_high_po w=1.41 l=10
rload b 0 1e12 noisy=0

* twin to read the resistance at dc
vtwin t 0 dc 1
xtwin t 0 0 sky130_fd_pr__res_high_po w=1.41 l=10

* plain 10 kOhm gives 4kT/R at the run's own temperature
rref a c 10k
rloadref c 0 1e12 noisy=0

.control
op
let ohms = 1 / abs(i(vtwin))
noise v(b) vin lin 3 1meg 3meg
noise v(c) vin lin 3 1meg 3meg

* densities at 2 MHz, first run in noise1, second in noise3
let measured = noise1.onoise_spectrum[1]
let expected = noise3.onoise_spectrum[1] * sqrt(op1.ohms / 10e3)
let ratio = measured / expected
echo "resistance_ohm = $&op1.ohms"
echo "noise_ratio = $&ratio"
.endc
.end
