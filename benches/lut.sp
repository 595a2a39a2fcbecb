* Foretune lookup through d_cosim

* The lookup bench writes both stimulus files into the run folder from its
* calibration, and sets the stop time after the last strobe.
.param period=62.5n
Vdd vdd 0 {vdd}

* Drive the 16 MHz clock and reset, released between edges
Vclk clk_a 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
Vrst rst_a 0 pwl(0 0 {2 * period} 0 {2 * period + 1n} {vdd})
Abridge [clk_a rst_a] [clk rst_n] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* Read the table writes and the temperature readings with their strobes
Awrites [wr_en wa4 wa3 wa2 wa1 wa0 wd5 wd4 wd3 wd2 wd1 wd0] writes
.model writes d_source input_file="lut_writes.txt"
Asweep [strobe t6 t5 t4 t3 t2 t1 t0] sweep
.model sweep d_source input_file="lut_sweep.txt"

* Run the lookup in Icarus (make lookup builds it, the bench copies it here)
* ngspice turns the netlist to lower case, sim_args too, so a path with capitals
* to the compiled lookup is not found; the copy in the run folder has none.
Alookup [clk rst_n t6 t5 t4 t3 t2 t1 t0 strobe wr_en wa4 wa3 wa2 wa1 wa0 wd5 wd4 wd3 wd2 wd1 wd0]
+ [code5 code4 code3 code2 code1 code0] lookup
.model lookup d_cosim simulation="ivlng" sim_args=["foretune_lookup_cosim"]

* Bring code and t back as voltages, with an unknown bit at half the supply
Acode [code5 code4 code3 code2 code1 code0] [c5 c4 c3 c2 c1 c0] to_analog
Atemp [t6 t5 t4 t3 t2 t1 t0] [r6 r5 r4 r3 r2 r1 r0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
Rcode c0 0 1meg
Rtemp r0 0 1meg

.control
tran 1n 24u
let supply = v(vdd)[0]

* Weigh the bits of code and t, and write them on the 1 ns grid
let code_v = (v(c0) + 2 * v(c1) + 4 * v(c2) + 8 * v(c3) + 16 * v(c4) + 32 * v(c5)) / supply
let t_v = (v(r0) + 2 * v(r1) + 4 * v(r2) + 8 * v(r3) + 16 * v(r4) + 32 * v(r5) + 64 * v(r6)) / supply
linearize code_v t_v
set wr_singlescale
set wr_vecnames
wrdata lut_trace.txt code_v t_v
.endc

.end
