colamp noise: follower into 1 pF, output noise 1 Hz to 100 MHz over the gain at 1 Hz
xdut inp out out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin inp 0 dc 0.9 ac 1
iref 0 ibias 1.25u
cl out 0 1p

.control
ac dec 20 1 10
meas ac gain_1hz find vm(out) at=1
set gain = "$&gain_1hz"
noise v(out) vin dec 40 1 100meg
setplot previous
* The spectra are integrated here, each step as a power law. On a flat input density at 40
* points a decade, ngspice's inoise_total read about 8 % high in power (the ideal stand-in of
* tests/colamp_benches.test).
let output_total = 0
let input_total = 0
let index = 0
while index < length(frequency) - 1
  let ratio = frequency[index + 1]/frequency[index]
  let output_step = v(onoise_spectrum)[index]^2*frequency[index]
  let output_slope = 2*ln(v(onoise_spectrum)[index + 1]/v(onoise_spectrum)[index])/ln(ratio) + 1
  let input_step = v(inoise_spectrum)[index]^2*frequency[index]
  let input_slope = 2*ln(v(inoise_spectrum)[index + 1]/v(inoise_spectrum)[index])/ln(ratio) + 1
  * A density falling as 1/f integrates to a logarithm
  if abs(output_slope) < 1e-6
    let output_total = output_total + output_step*ln(ratio)
  else
    let output_total = output_total + output_step*(ratio^output_slope - 1)/output_slope
  end
  if abs(input_slope) < 1e-6
    let input_total = input_total + input_step*ln(ratio)
  else
    let input_total = input_total + input_step*(ratio^input_slope - 1)/input_slope
  end
  let index = index + 1
end
let vn_uv = sqrt(output_total)/$gain*1e6
let vn_open_uv = sqrt(input_total)*1e6
print vn_uv vn_open_uv
* Flicker corner: the last falling crossing, below 1 MHz, of the input density through
* sqrt(2) times its least value there, where the 1/f part equals the white floor.
let density = v(inoise_spectrum)
let band = frequency le 1e6
let floor = vecmin(density + (1 - band))
let target = floor*sqrt(2)
let corner_hz = 0
let index = 0
while index < length(density) - 1
  if frequency[index + 1] le 1e6
    if density[index] ge target
      if density[index + 1] lt target
        let share = ln(density[index]/target)/ln(density[index]/density[index + 1])
        let corner_hz = frequency[index]*(frequency[index + 1]/frequency[index])^share
      end
    end
  end
  let index = index + 1
end
* No crossing leaves the figure unprinted, so the row fails.
if corner_hz > 0
  let corner_khz = corner_hz/1e3
  print corner_khz
end
.endc
.end
