* Bench loads on the carrier outputs

* Power amplifier's input on div_out, with its wiring
* The amplifier's first stage is not part of this IP, so it stands here as the 20 fF that
* its input and the route to it present.
.subckt pa_input div_out vss
Cpa div_out vss 20f
.ends pa_input
