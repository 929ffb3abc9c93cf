# Offset testbench at the slow cold corner

The first sense_offset deck judged the outputs 1.5 ns after the SAE buffer input. At ss_n40C_1v50 every one of 30 mismatch samples stopped with neither output low at a split a few millivolts from the offset, so no figure was printed (sense_offset, first deck). The kit buf_8 driving 16 amplifiers gives SAE a 10 % to 90 % rise of 0.94 ns there, and the latch regenerates with a time constant of about 250 ps at -40 C and 1.5 V, so a latch with a sub-millivolt input needs several nanoseconds.

The window now ends 4 ns after the buffer input. A bisection step that still finds both outputs high takes its split as the offset, since the input is then within a small fraction of a millivolt of it, while the two end points must still give a clean decision. The 30 samples at ss_n40C_1v50 then gave a mean of -0.95 mV and a sigma of 6.63 mV (sense_offset, second deck).
