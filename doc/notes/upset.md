# Bitcell upset cross section

A heavy ion upsets the bitcell when the charge collected at a reverse-biased drain on a storage node reaches that node's critical charge. The upset model (python/kresram/upset.py) turns the four critical charges of the bitcell_qcrit testbench into a cross section per bit at 1.83, 10.2, 18.5, 30.4 and 60.0 MeV·cm²/mg. It is the post script of that testbench, so each run prints its cross sections next to the critical charges of the same corner and supply.

## 1. Sensitive volumes

A high node is upset through the drain of its off pull-down (MPD1 on Q, MPD2 on QB) and a low node through the drain of its off pull-up (MPU1, MPU2). Each drain is taken as a box whose x and y sizes come from the drawn cell and whose depth is assumed. The QB boxes are mirror images of the Q boxes about the cell's centre line and have the same sizes. The two boxes are listed below.

| Node state | Sensitive drain | x (µm) | y (µm) | Depth (µm) | Surface (µm²) | Diagonal (µm) |
|------------|-----------------------------------------|-------|-------|-----|-------|------|
| High       | MPD1 or MPD2, with the access junction  | 0.800 | 0.565 | 1.0 | 3.634 | 1.40 |
| Low        | MPU1 or MPU2                            | 0.420 | 0.285 | 0.5 | 0.944 | 0.71 |

The x size of the NMOS box is the drawn pull-down width. Its y size runs from the pull-down gate edge to the access-device gate edge, because the access device's junction on the node is the same n+ region as the pull-down drain and is reverse biased in hold, so it collects onto the node as well. The box is the bounding box of that L-shaped region and covers 0.452 µm² against 0.359 µm² of diffusion, which errs on the high side. The access device's junction on the bitline side is left out, because charge collected there discharges the bitline and not the node. The PMOS box is the pull-up drain from its gate edge to the end of the diffusion.

Both depths are assumptions. For the n+ drain in the p-well, 1.0 µm covers the junction, its depletion region and the funnel that a dense track draws below it. For the p+ drain in the n-well, 0.5 µm is used, because the n-well's own junction to the substrate collects the charge from deeper in the well and returns it to VDD.

## 2. Method

Chords are drawn with the distribution of an isotropic flux. Each chord enters through a face chosen in proportion to its area, at a uniform point, with a cosine-weighted direction about the inward normal. An isotropic fluence F crosses a box of surface S with (S/4)·F chords, so the cross section of one box is S/4 times the fraction of its chords whose deposited charge reaches the node's critical charge. A chord of length l at a given LET deposits 10.3 fC/µm per MeV·cm²/mg times LET times l.

A bit holding one can be upset at Q high or at QB low, and a bit holding zero at QB high or at Q low. The cross section per bit is the mean over the two stored values of the sum of the two boxes of that value. Every strike has its own draw of 1,000,000 chords from a fixed seed, and the error is the binomial standard deviation of the counts, added in quadrature over the four strikes. The whole post step takes about one second.

The post script prints `xs_let_1p83_um2` and `xs_let_1p83_error_nm2` for each LET (60.0 becomes `60`). The errors are in nm² so that they do not read as figures without a prefix. With `--table FILE` it also writes the table of section 3, with the count of each strike, as CSV.

## 3. Cross section at tt_27C_1v80

The figures were printed by `signoff sim signoff/kresram.toml bitcell_qcrit --corner tt_27C_1v80`, which runs the testbench at the 1.5 V of its rows on the bitcell's schematic netlist. The critical charge was 19.54 fC for a high node and 34.87 fC for a low node, the same on Q and QB. The table below gives the least chord that upsets each node, the cross section per bit with its error, and the upsetting chords of each strike out of 1,000,000.

| LET (MeV·cm²/mg) | Chord, high node (µm) | Chord, low node (µm) | Cross section (µm²) | Error (µm²) | Q high | QB low | Q low | QB high |
|------|-------|-------|--------|---------|---------|---------|---------|---------|
| 1.83 | 1.037 | 1.850 | 0.0308 | 0.00012 | 34,117  | 0       | 0       | 33,764  |
| 10.2 | 0.186 | 0.332 | 0.8037 | 0.00027 | 803,258 | 311,309 | 312,390 | 803,970 |
| 18.5 | 0.103 | 0.183 | 0.9585 | 0.00022 | 889,410 | 636,647 | 637,079 | 889,727 |
| 30.4 | 0.062 | 0.111 | 1.0288 | 0.00018 | 931,936 | 770,831 | 770,925 | 932,148 |
| 60.0 | 0.032 | 0.056 | 1.0851 | 0.00013 | 965,479 | 880,638 | 881,008 | 965,404 |

At 1.83 MeV·cm²/mg only the NMOS boxes contribute, because a low node needs a chord of 1.85 µm and the PMOS box's diagonal is 0.71 µm. The cross section approaches 1.145 µm² at high LET, which is a quarter of the surface of one NMOS box and one PMOS box.

## 4. Limits of the model

The depths set the result more than anything else in the model. The point at 1.83 MeV·cm²/mg is the most sensitive, since its chord of 1.04 µm is close to the NMOS box's diagonal of 1.40 µm. Charge is collected only inside a box and in full, so diffusion from outside it, charge sharing between nodes or cells and multiple-bit upsets are not modelled. The critical charge is the least over the testbench's fall times of 20 ps to 200 ps and comes from the schematic netlist. The figures apply to an omnidirectional fluence, and a beam at normal incidence measures a different quantity. The error covers the Monte Carlo counts only.
