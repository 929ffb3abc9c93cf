# Bitline load at high MIM capacitance

With a 3 µm by 8.5 µm cap_mim_m3_2 on each bitline, the bitline load measured from the charge drawn by a 200 mV step was 93 fF at tt_27C_1v80 and 103 fF at ss_n40C_1v50, whose high-capacitance models raise the MIM (scratch bitline-load testbench, 1.5 V). That exceeds the 100 fF bitline-load target (kresram architecture, section 6). The capacitor was shortened to 7.8 µm, and the same testbench then gave 89 fF at tt_27C_1v80, 98 fF at ss_n40C_1v50 and 81 fF at ff_105C_1v95.
