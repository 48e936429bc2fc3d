* Open-loop test cell whose gain differs on each side of mid-rail

.subckt kat_swing_gain VDD VSS INP INN OUT IREF PD gain_low=1000 gain_high=10000 out_min=0
* Sink the reference current
RREF IREF VSS 100k

* Amplify INP - INN about mid-rail, gain_low below it and gain_high above
BLIN NL VSS V = v(VDD, VSS) / 2 + v(INP, INN) * (v(INP, INN) < 0 ? gain_low : gain_high)

* Clamp OUT softly at out_min
* The clamp keeps a slope of 1e-3, because a flat one gives an AC output of exactly 0 and db() fails on it.
BOUT OUT VSS V = v(NL, VSS) > out_min ? v(NL, VSS) : out_min + 1m * (v(NL, VSS) - out_min)
.ends kat_swing_gain
