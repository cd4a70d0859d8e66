guasar dac_parasitic: top-plate capacitance to avss of one array

* the same array twice: top plate floating (a), top plate held at ground (b)
xa topa drive drive drive drive drive drive drive drive drive drive drive drive drive drive drive drive 0 dac_array
xb topb drive drive drive drive drive drive drive drive drive drive drive drive drive drive drive drive 0 dac_array
vdrive drive 0 dc 0 ac 1
vsense topb 0 dc 0

* 1 Tohm only sets the floating plate's operating point; at 1 MHz it is 1e-5 of the parasitic's admittance
rleak topa 0 1T

.control
set num_threads=1
ac lin 1 1meg 1meg
let attenuation = real(v(topa))
let total = abs(imag(i(vsense))) / (2 * pi * 1e6)
if attenuation > 0.9 and attenuation < 1 and total > 1e-12
  let cp = total * (1 - attenuation) / attenuation * 1e15
  let ctotal = total * 1e12
  echo "cp_ff = $&cp"
  echo "ctotal_pf = $&ctotal"
end
.endc
.end
