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
* onoise_total and inoise_total are rms volts, not squared
let vn_uv = onoise_total/$gain*1e6
let vn_open_uv = inoise_total*1e6
print vn_uv vn_open_uv
setplot previous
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
