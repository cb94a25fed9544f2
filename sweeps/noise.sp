model output noise from 20 Hz to 20 kHz
* ----------------------------------------------------------------------------
* noise.sp    output noise current of the model
* ----------------------------------------------------------------------------

.include run.spice
.include fixture.spice

* input source of the noise analysis
iin      0        iin    dc 0 ac 1

* ngspice takes noise at a voltage, so the probe current is copied onto
* sense at 1 V/A and the density reads in A/sqrt(Hz)
hsense   sense    0      vprobe  1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
pre_osdi highpass.osdi

noise v(sense) iin dec 100 20 20k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc

.end
