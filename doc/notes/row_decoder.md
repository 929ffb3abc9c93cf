# Drawn row decoder

The row decoder is drawn by `layout/row_decoder.tcl` in the column's frame, so that it abuts column 0 with no routing. The block is 25.4 um wide and 124.0 um tall, from x = -25.4 um to the column's x = 0 and from y = 0 to 124.0 um. It holds the two 2:4 predecoders, the 16 wordline drivers, the dummy wordline driver and the dummy wordline's load of `spice/row_decoder.spice`, and its LVS schematic is that file with the predecoder and wl_driver netlists (`build/spice/row_decoder.spice`).

## 1. Floorplan

Every circuit is a row cell of the array's 4.25 um pitch. Each row has a metal 1 VSS rail along one edge and a VDD rail along the other, NMOS beside VSS, PMOS in an N-well beside VDD, and vertical gates between them. Odd places are mirrored, as are odd array rows, so VSS meets VSS and VDD meets VDD at every boundary. The rails continue left of the row cells to two 1.0 um metal 2 straps, VDD and VSS.

The 16 wordline drivers sit in the array rows from y = 56.0 um. Each driver's output strap runs on metal 1 out to x = 0 at the bitcell's wordline height (2.56 um to 2.79 um above the row's lower edge, mirrored in odd rows), so it lands on the first bitcell's WL strap. The twelve rows below the array hold, from the top, the dummy driver (mirrored, against row 0), the dummy load, the high predecoder (input inverters, then PH0 to PH3) and the low predecoder (input inverters, then PL0 to PL3), down to y = 5.0 um.

The row cells are listed below.

| Cell | Circuit | Devices (W / L in um) |
|------|---------|-----------------------|
| decoder_driver | NAND3 of PA, PB and WLEN into the wordline inverter | NAND PMOS 2 x 1.0 (WLEN, folded), 1.0, 1.0; NMOS stack 3 x 1.26; inverter PMOS 4 x 1.5, NMOS 2 x 1.5 |
| decoder_gate | predecoder NAND2 into its output inverter | NAND 0.84 each; inverter PMOS 2 x 1.0 (folded), NMOS 1.0 |
| decoder_inverters | the predecoder's two input inverters | PMOS 1.26, NMOS 0.84 each |
| decoder_load | dummy wordline load | NMOS 8 x 1.68 / 0.60, every diffusion at VSS; MIM 3.2 x 3.2 um over it |

A PMOS finger has 1.5 um of the row beside the NMOS, the row of gate contacts and the rails, so the 2 um PMOS of WLEN in the driver and of the predecoder's output inverter are folded into two 1 um fingers. The MIM's met3 plate is tied to the VSS strap on metal 3, and its capm reaches WLDUM through metal 4 beside it.

The address and predecoded lines run vertically on metal 2, 0.34 um wide at a 0.6 um pitch, left of the row cells. Each row taps them on metal 1, one input on the row of gate contacts and the others under the NMOS, and each predecoder output returns to its track on metal 3. WLEN has a track of its own next to the rows, 1.26 um clear of the others, and spans only the driver rows, because its wire sets when the data wordline rises against the replica wordline (section 4).

The ports are labelled in the top cell as listed below.

| Port | Layer | Place |
|------|-------|-------|
| A0 to A3 | metal 2 | bottom edge, x = -22.57, -21.97, -21.37 and -20.77 um |
| WLEN | metal 2 | top edge, x = -11.97 um |
| WL0 to WL15 | metal 1 | x = -0.2 um to 0, at each row's wordline strap |
| WLDUM | metal 2 | x = -1.3 um, y = 52.9 um to 53.3 um |
| VDD, VSS | metal 2 | bottom edge, 1.0 um straps centred at x = -23.5 and -24.9 um |

## 2. Sign-off

`signoff run signoff/row_decoder.toml -j 2` on commit 4f256fa ended SIGNOFF PASS in 137 s (217 s of CPU, 406 MB peak). DRC is clean in the KLayout deck and in Magic's rules, LVS matches 194 devices and 24 ports, and the extraction gives 360.8 fF of wiring. The extracted WLEN carries 22.5 fF of wire and the predecoded lines 16 fF to 35 fF, against the 13.6 fF that the schematic estimated for each.

The configuration holds one row, the wordline rise at the driver, 10 % to 90 %, of every wordline and of WLDUM. In `benches/wordline_rise.sp` the address and WLEN come through kit buffers (buf_2 for the address, buf_8 for WLEN, as the control's nand2_8), every row is selected in turn, and each wordline carries the dummy wordline's load (one 13.44 um / 0.60 um gate and a 3.2 um MIM), which WLDUM carries inside the block. The limit is 385 ps, the schematic's worst 349.2 ps with 10 % for the drawn wire.

The planted fault `tests/cases/faults/decoder_drain_uncontacted.patch` leaves the far drain of each driver's PMOS off the output strap, so the wordline is pulled up through 3 um of the 6 um PMOS. LVS fails on it, and in the same sign-off run the row failed at 666.2 ps at ss_n40C_1v50.

## 3. Wordline rise

The figures below come from `signoff sim signoff/row_decoder.toml wordline_rise --corner NAME --schematic` and from the sign-off run above, both on commit 4f256fa. The extracted data wordlines are 3 % to 7 % faster than the schematic. WLDUM is about 5 % slower than a data wordline, because its 6.4 fF of wire runs to the load below it.

| Corner | Schematic (ps) | Extracted, WL0 to WL15 (ps) | Extracted, WLDUM (ps) |
|--------|----------------|-----------------------------|-----------------------|
| tt_27C_1v80 | 209.7 to 210.2 | 196.0 to 196.6 | 205.0 |
| ss_n40C_1v50 | 348.8 to 349.2 | 337.0 to 337.6 | 353.5 |
| ff_105C_1v95 | 178.9 to 179.4 | 166.6 to 167.1 | 174.2 |

The deck runs with `.tran 5p 64n 0 5p`. At 2.5 ps (`signoff sim ... --corner ss_n40C_1v50` and `--corner tt_27C_1v80` with only the step changed) every figure moved by at most 0.11 ps, to 337.0 ps to 353.5 ps and 195.9 ps to 204.9 ps.

## 4. Read testbench with the drawn decoder

`signoff sim signoff/kresram.toml read --corner tt_27C_1v80` was run on commit 07e8782, with the schematic decoder and its estimated wire, and on commit 4f256fa, with the extracted decoder. The figures are compared below.

| Figure | Schematic decoder | Drawn decoder |
|--------|-------------------|---------------|
| Clock to Q, 1.5 V (ns) | 2.757 to 2.773 | 2.759 to 2.776 |
| Split, 1.5 V (mV) | 140.7 to 141.3 | 133.9 to 134.8 |
| Split, 1.95 V (mV) | 172.1 to 172.8 | 168.9 to 169.7 |
| Wordlines after SAE, 1.5 V (ps) | 86.1 to 87.0 | 105.2 to 106.1 |
| Wordlines after SAE, 1.95 V (ps) | 56.2 to 56.8 | 67.2 to 67.7 |
| Write done, 1.5 V (ns) | 2.837 to 2.852 | 2.834 to 2.850 |
| Bitline slew, 1.5 V (mV/ps) | 0.410 to 0.411 | 0.410 to 0.411 |

The data wordline now rises and falls about 20 ps later against the replica wordline, which is not in the decoder, so the split falls by 7 mV at 1.5 V and the wordlines end later after SAE. The cause is WLEN's wire. The runs took 267 s and 241 s (514 s and 473 s of CPU) and held 2.83 GB and 2.91 GB at most.

At fs_105C_1v95, where the split is lowest, the same testbench on commit 4f256fa gave the figures below (270 s, 508 s of CPU, 2.91 GB). The schematic decoder's figures are those of the clean-clone run on commit 012b104 in the README, whose circuits and testbenches are those of commit 07e8782.

| Figure | Schematic decoder | Drawn decoder |
|--------|-------------------|---------------|
| Clock to Q, 1.5 V (ns) | 2.66 | 2.649 to 2.663 |
| Split, 1.5 V (mV) | 117.2 to 117.6 | 113.1 to 113.6 |
| Split, 1.95 V (mV) | 147.3 to 147.7 | 144.7 to 145.3 |
| Wordlines after SAE, 1.5 V (ps) | 98.9 | 118.8 to 119.9 |

The split stays above the 105 mV budget and the wordlines within 150 ps of SAE there, but with 20 ps less margin.

## 5. Failures met

**Spacing in the first draw.** Magic's rules found poly contacts 0.215 um from the PMOS diffusion where licon.9 with psdm.5a needs 0.235 um, rail contacts of mirrored rows 0.13 um apart across the boundary (mcon.2 and li.3), an N-tap whose well ended at the cell's edge, and a met3 landing under 0.24 um2. The PMOS was moved up by 0.05 um, the rail contacts 0.10 um in from the row edge, the N-tap 0.18 um inside the row, and the landing enlarged.

**WLEN's wire moved the read.** In the first draw WLEN had the leftmost track and entered at the bottom edge, so it ran 122 um and tapped every row over 10 um of metal 1, 54.7 fF in all. The read testbench at tt_27C_1v80 then put the data wordline 92 ps later against the replica wordline, the split at 106.3 mV to 106.5 mV at 1.5 V and the wordlines 152.1 ps to 153.5 ps after SAE, over the 150 ps limit. WLEN was moved to a track of its own beside the rows (29.9 fF, split 127.5 mV to 128.3 mV, 117.8 ps after SAE) and then made to enter at the top edge, so that it spans only the driver rows (22.5 fF, section 4). Against the schematic with 13.6 fF on WLEN, the wordline rise testbench at tt_27C_1v80 now puts the wordline 23 ps later after the WLEN source, 20 ps of it in WLEN itself and 3 ps in the drivers.
