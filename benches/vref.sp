* tia vref: V(OUT) over V(VREF), and the VREF noise and ripple that the noise and ripple rows leave room for
.include $ROOT/benches/electrodes.inc

xdut vdd 0 vref in out out tia
xelectrode e in electrode_e1_quiet
vdd vdd 0 dc {vdd} ac 0
vref vref 0 dc {vdd/2} ac 1
vs e 0 dc {vdd/2} ac 0
cload out 0 1p

.control
* Each figure moves to the next analysis as a variable, because every analysis starts a plot of its own.

* vref to out
ac lin 1 10k 10k
let gain = db(v(out) / v(vref))
set gain_10k = "$&gain"
ac lin 1 100k 100k
let gain = mag(v(out) / v(vref))
let phase = cph(v(out) / v(vref)) * 180 / pi
set href = "$&gain"
set phase_100k = "$&phase"

* vdd to out
alter vref acmag=0
alter vdd acmag=1
ac lin 1 100k 100k
let gain = mag(v(out) / v(vdd))
set hdd = "$&gain"

* the tia's own input noise
alter vdd acmag=0
alter vs acmag=1
ac lin 1 100k 100k
let zt = mag(v(out) / i(vs))
set zt_100k = "$&zt"
noise v(out) vs lin 1 100k 100k
let own = onoise_spectrum / $zt_100k
set own_100k = "$&own"

* The room is the part of each row's limit that the TIA leaves, with VREF's noise adding as power and its
* ripple adding to VDD's in magnitude, whatever their phases.
let noise_limit = 1e-12
let ripple_limit = 0.01
let vref_gain_10k_db = $gain_10k
let vref_gain_100k_db = db($href)
let vref_phase_100k_deg = $phase_100k
let vref_noise_room_nv = $zt_100k * sqrt(noise_limit ^ 2 - $own_100k ^ 2) / $href * 1e9
let vref_ripple_room_db = db((ripple_limit - $hdd) / $href)
print vref_gain_10k_db vref_gain_100k_db vref_phase_100k_deg vref_noise_room_nv vref_ripple_room_db
.endc
.end
