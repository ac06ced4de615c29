LADREF noise_resistors: thermal noise of one rppd and one rhigh bar against 4kTR

* bars as drawn in core_res and core_amp, fed with no bias current so that only thermal noise remains
ippd 0 nppd dc 0 ac 1
xppd nppd 0 0 rppd w=2u l=38.24u b=0
ihigh 0 nhigh dc 0 ac 1
xhigh nhigh 0 0 rhigh w=1u l=330u b=0

* temperature of the run, as a voltage
btemp celsius 0 v=temper

.control
* set the sparse solver explicitly because ngspice aborts .noise under klu
option sparse

op
let absolute = v(celsius) + 273.15
set absolute = "$&absolute"

* bar resistance at 10 kHz
ac lin 1 10k 10k
let ohm = mag(v(nppd))
set rppd_ohm = "$&ohm"
let ohm = mag(v(nhigh))
set rhigh_ohm = "$&ohm"

* noise power at 10 kHz over 4kTR
noise v(nppd) ippd dec 1 10k 100k
setplot previous
let rppd_ratio = onoise_spectrum[0]^2 / (4 * boltz * $absolute * $rppd_ohm)
print rppd_ratio

noise v(nhigh) ihigh dec 1 10k 100k
setplot previous
let rhigh_ratio = onoise_spectrum[0]^2 / (4 * boltz * $absolute * $rhigh_ohm)
print rhigh_ratio
.endc
.end
