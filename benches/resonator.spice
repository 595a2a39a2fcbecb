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

* The same resonator with its motional branch charged until 150 ns
* A step of 17 V in series with Cm at 150 ns rings the tank at fp with about
* 0.28 V on res, near the settled carrier, so a bench that needs only the
* settled carrier skips the growth from the kick. Start-up is the startup
* bench's, which keeps the empty resonator.
.subckt baw_charged top bot
Rm top m1 1.5
Lm m1 m2 127.6407n
Cm m2 m3 45f tc1=40e-6
Vcharge m3 bot pwl(0 17 150n 17 150.1n 0)
C0 top bot 1p
.ends baw_charged
