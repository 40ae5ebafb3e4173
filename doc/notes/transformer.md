# Transformer model

The PDK has no inductor, so each hybrid transformer is the project's own lumped model, `transformer` in `cells/transformer.sp`. It follows the symmetric form of Niknejad's model as described in *Design of a RFIC Hybrid for full-duplex communication on interconnects*, section 2.2, with both coils equal because the turns ratio is 1:1. The model uses ideal R, L, C and K, which is correct for a model of a coil and is not an exception to the rule that the IP's resistors and capacitors are rppd and cap_cmim.

Each coil is a main inductor in series with a skin-effect ladder, a fixed resistor followed by a resistor that is bypassed at low frequency by a second resistor with an inductor in series. The resistance therefore rises with frequency. The two main inductors are coupled by K. The inter-winding capacitance is split between the two ends, and every terminal has an oxide capacitor to a substrate node, which has a resistor and a capacitor to vss. Every metal resistor has a temperature coefficient (tc1 of 3.9e-3 per K against tnom 27 C), and the substrate resistors have none.

## Ports

| Port | Description |
|---|---|
| p1, p2 | coil 1, dot at p1 |
| s1, s2 | coil 2, dot at s1 |
| vss | substrate |

In the hybrid, the driver node N of each wire feeds p1 and s2 through a 10 ohm ratio arm each, p2 is the line pin A and s1 is the balance node B. A transmit current from N into A and into B flows into p1 and into s2, so the two fluxes cancel and the transmit path sees mainly the leakage inductance and the series resistance. A signal from the line drives A to N to B through both coils with their fluxes aiding, so above the magnetizing corner B moves against A.

## Sizes

| Element | Value, each coil or terminal |
|---|---|
| main inductance | 10 nH |
| coupling k | 0.9 (9 nH mutual) |
| skin ladder | 2 ohm, then 10.5 ohm bypassed by 4 ohm with 0.75 nH |
| series resistance | 4.9 ohm at DC, 12.5 ohm at high frequency, corner near 3 GHz |
| inter-winding capacitance | 15 fF at each end (30 fF in all) |
| substrate | 20 fF oxide, then 250 ohm parallel to 5 fF to vss |

The skin ladder's inductor is not coupled, so it adds to the leakage. The first trial used 1 nH there, which read 10.6 nH and a coupling of only 0.83 at the terminals. It was reduced to 0.75 nH with the ladder's corner near 3 GHz.

About two thirds of the terminal loss at 5 GHz is in the substrate network and one third in the metal. This keeps the series resistance in the transmit path low (10.4 ohm a coil at 5 GHz) while the terminal Q is 8, because the substrate shunts sit at A, B and N, where the impedance is low in transmit. Note that the substrate loss is largest when the substrate resistance approaches the reactance of the oxide capacitor. A linear nodal scan of the same network, run outside the project, showed that with 300 to 400 ohm the substrate alone held the terminal Q at 7.4 with almost no metal resistance, so 250 ohm was chosen.

## Measurement

The testbench `benches/coil.sp` drives p1 from an AC voltage source through 50 ohm and takes each impedance from the port's node voltage and the current in the source. Coil 1 has p2 grounded, and coil 2 has s2 grounded and s1 open, so Z11 and Z21 are the two-port parameters of the coils with their ends at vss. The sweep runs from 10 MHz to 20 GHz with 200 points a decade.

| Figure | Definition |
|---|---|
| coil.q_5ghz | Im(Z11)/Re(Z11) at 5 GHz |
| coil.xm_1ghz_ohm | Im(Z21) at 1 GHz |
| coil.srf_ghz | first frequency where Im(Z11) falls through zero. A sweep without a crossing fails the run |
| coil.l_nh, coil.k | Im(Z11)/ω and Im(Z21)/Im(Z11) at 100 MHz |
| coil.rseries_10mhz_ohm, coil.rseries_5ghz_ohm | resistance of the series branch of coil 1, from its inner node and the current in its main inductor |
| coil.rport_5ghz_ohm | Re(Z11) at 5 GHz |
| coil.rtx_*, coil.xtx_* | impedance seen from N with p1 and s2 joined as N, and p2 (A) and s1 (B) grounded, without the ratio arms |

## Results

These figures are from the schematic, bench coil, at each corner. Only temperature moves the model, so ss_cold and ff_cold (both 0 C) read the same.

| Figure | tt (27 C) | ss_hot (100 C) | ss_cold (0 C) | ff_cold (0 C) | Limit |
|---|---|---|---|---|---|
| q_5ghz | 8.00 | 7.57 | 8.20 | 8.20 | 7.5 to 8.5, at tt |
| xm_1ghz_ohm | 57.5 | 57.5 | 57.5 | 57.5 | at least 50 |
| srf_ghz | 8.52 | 8.52 | 8.53 | 8.53 | above 6 |
| l_nh | 10.39 | 10.39 | 10.39 | 10.39 | |
| k | 0.866 | 0.866 | 0.866 | 0.866 | |
| rseries_10mhz_ohm | 4.90 | 6.29 | 4.38 | 4.38 | |
| rseries_5ghz_ohm | 10.41 | 12.30 | 9.60 | 9.60 | |
| rport_5ghz_ohm | 60.7 | 64.4 | 59.2 | 59.2 | |
| transmit impedance from N at 1 GHz, ohm | 2.82 + j4.26 | 3.45 + j4.31 | 2.60 + j4.24 | 2.60 + j4.24 | |
| transmit impedance from N at 5 GHz, ohm | 5.68 + j17.98 | 6.72 + j18.68 | 5.23 + j17.71 | 5.23 + j17.71 | |

The transmit reactance from N corresponds to about 0.68 nH at 1 GHz and 0.57 nH at 5 GHz. With the two paths in parallel, the ideal leakage seen from N is (1 - k) L / 2, or 0.5 nH, and the rest comes from the skin ladder's inductor.

The Q row holds at tt only, because the model is stated at 27 C. At 100 C the metal resistance is 28% higher and Q falls to 7.57, which leaves little margin there if more of the loss is ever moved into the metal. The corners of the passives and of the transistors have no effect on this model, so no crossing of them was run.
