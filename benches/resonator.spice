* BAW resonator and pad load

* Butterworth-Van-Dyke model, fs 2.100 GHz at 27 C
* Cm carries +40 ppm/C so that fs drifts by -20 ppm/C
.subckt baw_resonator top bot
Rm top m1 1.5
Lm m1 m2 127.6407n
Cm m2 bot 45f tc1=40e-6
C0 top bot 1p
.ends baw_resonator

* Pad, ESD and bump wiring on res, estimate
* Kept in every bench, extracted ones too, because the drawn core does not contain it
.subckt pad_load node vss
Cpad node vss 100f
.ends pad_load
