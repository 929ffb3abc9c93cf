# Split model against the extracted column

The model (`python/kresram/split_model.py`) integrates the cell and replica cell currents over each line's charge curve from the CLK edge, finds the RBL trip, adds the detector and SAE buffer delay for the RBL slope there, and reads the bitline at that time. Its parameters come from five block simulations made by the model_split testbench at the same corner: the cell and replica cell read current against bitline and wordline voltage (DC), the charge drawn from BL and RBL as each is pulled down (transient), the detector's DC trip, the detector and SAE buffer delay against RBL slope with SAE loaded by 16 sense amplifiers and the drawn SAE wire, and the wordline edges of one read with RBL held at VDD. The reference is the macro with the extracted column, reading row 0 once at each code, TRIM stepped between reads.

The three attempts below were made at tt_27C_1v80, 1.8 V, against the 15 mV limit.

1. Charge curves from a 20 ns ramp, SAE loaded by 16 extracted columns, reference at a 0.1 ns step with 20 ns cycles, run by hand outside signoff: worst difference 56 mV (code 1), 25 mV at code 5 and under 14 mV at the other codes. The slow ramp lets the sense amplifier's inner nodes follow BL below the isolation PMOS threshold, which a read does not, so C_BL came out high where BL falls past about 0.8 V.
2. The same under signoff's start-up file, whose HSPICE mode moved every SAE edge about 300 ps earlier: worst 49.6 mV (code 1). The reference's wordline edge moved by up to 12 ps between identical reads at the 0.1 ns step, which gave up to 15 mV of scatter between neighbouring codes.
3. Charge ramp of 2 ns (about a read's bitline slope), reference at a 0.05 ns step with CLK high scaled with the code, SAE loaded by 16 sense amplifiers and the extracted SAE wire (`signoff sim signoff/kresram.toml model_split --corner tt_27C_1v80`): worst 26.8 mV (code 15), and the reference became smooth in the code. The model's SAE came 11 ps to 16 ps before the transistors' at every code. At ss_n40C_1v50 it came about 40 ps early, which is 34 mV at code 15. The same run showed DC convergence jumps in the cell current table at ss, where the cell was found flipped or balanced at scattered bitline points and the model's bitline stopped near 1.15 V (split 350 mV at codes 2 and 3, 990 mV off at code 0). The read cell's high node is now held at VDD in those sweeps, which a read leaves there, and no point jumps. Each nested sweep also took minutes under the simulator's HSPICE mode, so each wordline level is now its own sweep.

The remaining error is mostly a timing offset that does not depend on the code. It points at the detector delay, which is measured on linear RBL ramps and from the DC trip, and at the wordline edges, which come from a read with RBL held at VDD. Measuring the detector with RBL discharged by replica cells instead of a ramp is the next step. The row model_split stays in signoff/pending with these records.
