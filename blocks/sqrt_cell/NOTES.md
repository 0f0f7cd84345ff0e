# sqrt_cell: design notes and hand analysis

The up-down voltage-translinear square-root cell of the reference paper (section 3, eq. 10),
drawn for SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5). Schematic: `xschem/sqrt_cell.sch`.

## Topology

Four core NMOS form the loop (gate-source voltages, up-down):

    VGS(MA) - VGS(MX) + VGS(MY) - VGS(MZ) = 0
    MA: gate ix1, source p   (diode, carries Ix1)      MX: gate ix1, source q
    MY: gate ix2, source q   (diode, carries Ix2)      MZ: gate ix2, source p

MA and MZ share source p, MX and MY share source q, so each pair sees the same body bias and
the threshold shifts cancel around the loop (the reason for the up-down form, paper section 3).
With equal beta: sqrt(Ix1) + sqrt(Ix2) = sqrt(I_X) + sqrt(I_Z).

* PMOS mirror M5/M6 copies I_X (drawn by MX from diode M5) into the drain of MZ (node dz).
  A mismatch there matters little: see the output below.
* MT (gate dz) is the tail of node p and closes the loop: if I_Z < I_X, dz rises, MT pulls p
  down, VGS(MZ) rises and VGS(MX) falls (MA follows p). So I_Z = I_X = (sqrt Ix1 + sqrt Ix2)^2 / 4
  = (Ix1 + Ix2)/4 + Iz with Iz = 1/2 sqrt(Ix1 Ix2) -- eq. (10) with I2 = I4.
* MR (triode, gate ix2) lifts node q. In any up-down loop with I_X = I_Z the floating source node
  sits (Vov_A - Vov_Y)/2 away from the other one: with Ix1/Ix2 from 0.25 to 4 that is
  -0.12 .. +0.24 V (hand numbers below), so neither pair can sit on ground. q carries
  I_X + Ix2, which moves only 2:1 over the grid (Ix2 is fixed), so a resistive lift holds q at
  0.22-0.43 V and p = q - (Vov_A - Vov_Y)/2 stays above 0.17 V.
* Output: MX2 and MZ2, half-size replicas (one unit each) of MX and MZ, both drain into iz, so
  the pin sinks (I_X + I_Z)/2. With a = sqrt(I_X), b = sqrt(I_Z), a + b fixed by the loop,
  (a^2 + b^2)/2 = (a+b)^2/4 + (a-b)^2/4: a mirror error between I_X and I_Z enters only in
  second order. (A first version took I_X alone through a third PMOS: the PMOS Vds mismatch gave
  -3.3 .. +2.1 % error; the replica output brought it under 1 %.)
  The user feeds the bias (Ix1 + Ix2)/4 into iz, as the paper does; the rest is Iz.
* Dummies: four unit devices (MDN, all terminals on vss) close the two rows of the array; they
  are in the schematic so that LVS holds.
* Matching (checked by flow/match_check.tcl on the group match(core) of block.tcl): MA, MX, MY,
  MZ have two units each, one in each row, placed so that every device's centroid is the
  centre of the array (column 3, between the rows; tolerance 0.5 um, measured 0). The rows are
  mirror images (row 1 drain up, row 2 drain down, sources on the shared middle channel), so
  every device has one unit of each orientation: an orientation-dependent error (tilt of the
  implant, source/drain asymmetry) is the same for all four. Each row ends in a dummy on both
  sides.

Pins: ix1, ix2 (input currents sourced into the cell), iz (output: sinks (Ix1+Ix2)/4 + Iz),
vdd, vss.

## Design level and sizes (hand reasoning)

From the kit notes (nfet_g5v0d10v5, W = L = 20 um, tt, 27 C): Vth ~ 0.76 V, beta ~ 85 uA/V^2,
square law within 1 % from ~1.7 to ~97 uA.

* **Ix2 = 5 uA**, the paper's level. Over the grid Ix1 = 1.25 .. 20 uA and
  I_X = I_Z = 2.81 .. 11.25 uA.
* **Core unit W = 5 um, L = 20 um; MA, MX, MY, MZ two units each (W/L = 0.5, beta ~ 42 uA/V^2).**
  The 1 % square-law window scales with W/L to ~0.85 .. 48 uA, which covers the 1.25 .. 20 uA of
  MA with room at both ends. Vov(MA) = sqrt(2 Ix1/beta) = 0.24 .. 0.97 V, Vov(MY) = 0.49 V.
  L = 20 um keeps channel-length modulation and DIBL small. Units (not one W = 10 device) because
  the half-size replicas MX2/MZ2 must be the same unit: a W = 5 replica of a W = 10 device was off
  by ~3 % through the narrow-width terms of the model.
* Floating nodes: (Vov_A - Vov_Y)/2 = (0.24 - 0.49)/2 = -0.12 V at Ix1/Ix2 = 0.25 and
  (0.97 - 0.49)/2 = +0.24 V at 4. **MR W = 6, L = 10** is ~25-30 kOhm in triode
  (VGS = V(ix2) ~ 1.6 V): q = (I_X + Ix2) R = 0.22 .. 0.43 V (simulated at tt: 0.22 .. 0.43 V).
* **MT W = 20, L = 10** sinks Ix1 + I_Z = 4 .. 31 uA at p = 0.25 .. 0.31 V (tt) with
  dz = 1.02 .. 1.61 V, which keeps MZ saturated (dz > V(ix2) - Vth ~ 1.0 V).
* **M5, M6 W = 20, L = 10** (|Vth| ~ 0.91 V, beta_p ~ 25 uA/V^2 at W = L): VSG ~ 1.25 V at 11 uA,
  so dx ~ VDD - 1.25 V: 1.7 .. 2.0 V at 3.3 V. At 2.7 V, ss, -40 C and Ix1/Ix2 = 4, dx falls to
  ~1.0 V, where MX sits at the edge of saturation (V(ix1) - Vth ~ 1.0 V); the simulated error there
  is still 0.7 %, because the replica output does not depend on dx. This is the cell's headroom
  limit: a lower supply or a larger Ix1 needs a wider M5/M6.
* Headroom at 2.7 V, ss, -40 C: V(ix1) = p + Vth(body) + Vov(20 uA) ~ 0.2 + 0.95 + 0.97 = 2.1 V,
  leaving ~0.6 V for the Ix1 source.
* Mismatch: sigma(Vth) ~ 8.2 mV / sqrt(5 * 20) = 0.82 mV a unit, 0.58 mV a device, ~1.2 mV around
  the loop. The loop error moves sqrt(I_X) by dV / (2 Vov_X) relative, i.e. I_X by dV / Vov_X
  (~0.35 % at Vov_X ~ 0.33 V), and Iz = I_X - (Ix1+Ix2)/4 magnifies it by I_X/Iz (1 .. 2.25):
  ~0.4 .. 0.8 % sigma expected from the core alone. The Monte Carlo (datasheet: 200 distinct
  samples, a new mismatch draw each) gives 0.9 % sigma at Ix1/Ix2 = 0.25: MT, MR, the PMOS
  mirror and the replicas add their own mismatch. (An earlier run reported 1.06 % from what
  were only 8 distinct draws: `.option seed` re-seeded every pass.) The error is almost fully
  correlated over the grid (rho ~ 0.9998 between Ix1/Ix2 = 0.25 and 4): one mismatch pattern
  of the loop dominates.

## Rows

The cell's rows in spec/spec.tsv (2 % at tt/27 C/3.3 V, 5 % over all corners, 5 % at
abs(mean) + 3 sigma) were kept as written: the hand analysis above and the first simulation
(< 1 % systematic, < 1 % sigma) show each can hold, so no row was revised.

## Output compliance (issue 7)

The datasheet states the range of V(iz) over which the cell holds its pvt limit, and the benches
cover it (row sqrt.err_cmp: V(iz) = 1.4 and 2.4 V at every corner, temperature and supply; the
pvt rows hold 1.5 V). Measured with the short grid (worst error over the grid, worst corner,
always at 125 C, 2.7 V, Ix1/Ix2 = 4):

| V(iz) | 1.2 V | 1.3 V | 1.35 V | 1.4 V | 1.5 V | 2.0 V | 2.4 V | 3.0 V |
|---|---|---|---|---|---|---|---|---|
| worst error | -7.4 % | -3.0 % | -1.7 % | -0.73 % | 0.83 % | 1.93 % | 2.19 % | 2.40 % |

* Bottom: MX2 and MZ2 leave saturation. Their gate ix1 sits at up to ~2.1 V (Ix1 = 20 uA,
  125 C needs less Vgs but the source q/p rises), so V(iz) > V(ix1) - Vth; below ~1.35 V the
  error grows fast (-7 % at 1.2 V).
* Top: channel-length modulation of MX2/MZ2 against MX/MZ (whose drains sit at dx ~ 1.7-2 V and
  dz ~ 1-1.6 V): +1.4 % from 1.5 to 2.4 V. 2.4 V is also VDD(min) - 0.3 V, the room the user's
  bias source (a PMOS mirror) needs.
* So the range is **1.4 .. 2.4 V**, where the error stays within the pvt limit (5 %) with 2.6
  points of margin; the plan's capacitor node (1.10 .. 2.61 V, analysis/report.md) is wider:
  issue 8 re-signs the cell to the plan's ranges.

## CACE and the fallback (issue 7)

`cace/sky130A.yaml` is written by `flow/cace_sheet.tcl` from spec/spec.tsv and block.tcl
(`cace()` maps each table figure to its run and result column). One template,
`xschem/tb_dc.sch`, serves CACE (one condition a run) and the fallback runner (one corner a run,
the temperatures, supplies and V(iz) values looped in the deck): the loops are `foreach` over the
placeholder, which CACE fills with one value and the fallback with the list. The two give the
same figures to the printed digits (measured: 0 difference on 45 conditions); the fallback is
about 9x faster (the models load 5 times instead of 45). The Monte Carlo figure is computed twice
more: by CACE's script `flow/cace/mc3s.py` (Python, collated over the seeds) and by the Tcl
`measure` proc; `flow/cace.tcl` holds CACE's printed value against ours.
