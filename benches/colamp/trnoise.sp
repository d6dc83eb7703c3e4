colamp transient noise: follower into 1 pF driven by trnoise sized from .noise, rms in a 2 to 20 kHz band over the .noise value there
xdut inp out out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin src 0 dc 0.9 ac 1
vnoise inp src dc 0 trnoise(0 2.5u 1 0)
iref 0 ibias 1.25u
cl out 0 1p
* Band: two poles at 2 kHz high pass, two at 20 kHz low pass. G and C only, so it adds no noise.
gl1 0 l1 out l1 1m
cl1 l1 0 79.5775n
eh1 h1 0 out l1 1
gl2 0 l2 h1 l2 1m
cl2 l2 0 79.5775n
eh2 h2 0 h1 l2 1
gl3 0 l3 h2 l3 1m
cl3 l3 0 7.95775n
gl4 0 band l3 band 1m
cl4 band 0 7.95775n

.control
noise v(band) vin dec 20 1 100meg
set totals = $curplot
setplot previous
* Input density fitted as white + flick/f from 667 Hz to 60 kHz, relative weights
let s = v(inoise_spectrum)^2
let f = frequency
let w = (f ge 667)*(f le 60e3)/s^2
let m0 = mean(w)
let m1 = mean(w/f)
let m2 = mean(w/f^2)
let y0 = mean(w*s)
let y1 = mean(w*s/f)
let det = m0*m2 - m1^2
let white = (y0*m2 - y1*m1)/det
let flick = (m0*y1 - m1*y0)/det
let flick = flick*(flick gt 0)
* trnoise, calibrated: the white part has one-sided density 2*NA^2*NT (NA is the rms of
* the samples at each NT), the 1/f part with NALPHA=1 has NAMP^2/(pi*f), whatever NT.
let nt = 2.5e-6
let na = sqrt(white/(2*nt))
let namp = sqrt(pi*flick)
* No white floor leaves the ratio unprinted, so the row fails.
if white > 0
  set nt = "$&nt"
  set na = "$&na"
  set namp = "$&namp"
  echo trnoise sized from .noise: NA $na V at NT $nt s and NAMP $namp V
  alter vnoise trnoise = [ $na $nt 1 $namp ]
  * 0.5 ms to settle, then 10 ms: about 3 % rms spread run to run
  tran 2.5u 10.5m
  meas tran band_rms rms v(band) from=0.5m to=10.5m
  let ratio = band_rms/{$totals}.onoise_total
  print ratio
end
.endc
.end
