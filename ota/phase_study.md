<!-- Study of 2026-12-16 on the tree of commit 70f2342 (before CF1/CF4); its scratch scripts under run/study/ were not kept. It is the measurement behind ota/draw.tcl's divider feed-forward capacitors. -->
# OTA transconductance excess phase (phase_24): where it comes from

Figures from commit 70f2342 (the tree the study ran on; the study was recorded by commit 565c3fa).
Every figure below comes from the command given with it; the study's scripts and decks were in
`run/study/` (not kept). Hand stages first: `HL_JOBS=2 make devices ota-hand tuning-hand SET=full`
(SET=typ fails: ota/hand.tcl needs the full devices table).

## 0. Baselines

| view | point | Vcn | Vcp | Gm (uA/V) | phase_24 (deg) | command |
|---|---|---|---|---|---|---|
| sch | tt_27_1.80 | 1.49193 | 0.314858 | 13.29 | **4.588** | `tclsh ota/bench.tcl -set "tt_27_1.80 tt_-40_1.80"` |
| sch | tt_-40_1.80 | *not found* (1.5 default) | 0.12993 | 16.37 | **23.99** | same |
| pex (C+cc) | tt_27_1.80 | 1.49155 | 0.315423 | 13.30 | **11.15** | `tclsh ota/layout.tcl pex; tclsh ota/bench.tcl -set "tt_27_1.80 tt_-40_1.80" -view pex -netlist run/ota/pex/ota.spice` |
| pex (C+cc) | tt_-40_1.80 | *not found* | 0.130323 | 16.40 | **42.65** | same |
| pex RC (`ota_rc.spice`) | tt_27_1.80 | 1.49392 | 0.312444 | 13.30 | 9.56 | bench timed out (300 s) after tuning; phase from `run/study/grp.sh` at the bench's Vcn/Vcp |

The extracted typ figure here is 11.15 deg, not the ~15 deg in the requirement (the C values of this extraction
are identical, net by net, to those of run/ota/pex/ota.spice from `make` at the same commit). At tt_-40_1.80 the bench cannot tune Vcn
(`meas vcn_t ... out of interval`), so the N side stays at the default 1.5 V (np_err 0.62).

Method: `run/study/grp.sh` = the bench circuit with Vcn/Vcp fixed at the bench's tuned values, AC phase of
-i(vout) at 1 kHz minus 2.4 MHz. It gives the bench's phase_24 again (4.588 sch, 11.149 pex). ngspice `pz`
failed ("iteration limit reached", right-half-plane poles), so node sensitivities were used instead.

## 1. Schematic, tt_27_1.80: the P-cell divider node x1 is the dominant non-dominant pole

**At the signal ground only the P cells carry signal.** The N rectifier is off: xn1.c = 0.17 V,
MN10 id = 0.01 nA. Adding C to any N-cell node changes phase_24 by < 0.0001 deg. So phase_24 measures the P
path: v1 → follower M1 / diode M1d (node **x1**, bias 144 nA) → composite M52/M51 (node **s5**) → diode MB (node **b**)
→ MB2 → diode MD (node **d**) → MD2 → diode MP9 (node **c**) → MP10 → out. The v2 path goes through the same
chain and then through the extra NMOS mirror MF (node **f**).

Node C is the device-only capacitance from `.op` (sum of dQi/dVj over terminals on the node, plus junctions;
`run/study/opcap.tcl`). g is the sum of gm and gds of the devices that set the node. "lag" is the phase lag
of the node voltage itself (1 kHz → 2.4 MHz; `nodeph.tcl`). "+10 fF" is the change in phase_24 from 10 fF
added on that node in one cell (`sens.tcl`). "C cancelled" is phase_24 with −C_node added on that node in
one cell.

| node (P cell xp1) | C (fF) | g (uS) | pole g/2πC | v(node) lag (deg) | Δphase_24 per +10 fF | phase_24 with C cancelled |
|---|---|---|---|---|---|---|
| xc.x1 (divider/follower source, gate of M52) | 34.5 | 4.46 (M1 1.79 + M1d 2.59) | **20.6 MHz** | 2.71 | **+0.838** | **1.66** (−2.93) |
| xc.s5 (composite mid-node M52/M51) | 64.7 | ~140 | ~340 MHz | 2.92 | +0.029 | 4.40 (−0.19) |
| b (MB diode, NMOS lvt 2/1) | 26.9 | 62.4 | 369 MHz | 3.35 | +0.062 | 4.42 (−0.17) |
| d (MD diode, PMOS 1.5/1) | 15.0 | 30.6 | 324 MHz | 3.84 | +0.129 | 4.39 (−0.19) |
| c (MP9 diode, PMOS 1.5/1) | 15.2 | 19.9 (+1.1 gds) | ~220 MHz | 4.32 | +0.207 | 4.27 (−0.31) |
| f (top MF diode, v2 path only) | 5.4 | 20.9 | 611 MHz | 4.69 | +0.206 | 4.48 (−0.11) |
| a, xc.s2, xc.x2 | 27 / 65 / 34 | | | ~0 (no signal) | ≤0.005 | ≈4.59 |

Group cancellations (both P cells): x1 only → **−1.26 deg**, which shows a lead. Mirror chain a,b,c,d,s5,f →
**2.73 deg**, so the mirrors account for about **1.9 deg**. x1 accounts for the rest. The feed-forward
through Cgs of the follower M1 (v1→x1) is a zero that partly cancels the x1 pole. That explains why cancelling
x1 overshoots into a lead, and why the sum of single-node effects (≈7.7 deg) is more than 4.6 deg.

## 2. Extracted: which nets carry the added C, and which explain 4.6 → 11.2 deg

Extracted nets were mapped to schematic nets by colour refinement on the device graph
(`run/study/netmap.tcl` → `map.txt`; all 34 internal nets mapped one-to-one). Extracted C was summed per net,
grounded and coupling together (`capsum.tcl` → `capsum.txt`). The strip test removes every C element that
touches the net from a copy of the netlist (`strip.sh`; Vcn/Vcp at their pex-tuned values; caps do not move
the DC point).

| net (sch name) | extracted C (fF) | largest partners (fF) | phase_24 with this net's C stripped (base 11.15) |
|---|---|---|---|
| xp1.xc.x1 | 27.9 (vs 34.5 device) | vdd 12.7, xp1.x2 5.4, vss 3.7 | **8.79 (−2.36)** |
| xp2.xc.x1 | 22.4 | vdd 8.1, vss 4.4, x2 4.2 | **9.32 (−1.83)** |
| xp1.xc.x2 | 26.7 | vdd 9.0, vss 6.6, x1 5.4 | 10.17 (−0.98, through its coupling to x1) |
| xp2.xc.x2 | 24.4 | vdd 6.3, vcp 4.7, x1 4.2 | 10.39 (−0.76) |
| xp1.c | 26.9 (vs 15.2 device) | vss 8.8, vdd 5.1, xp1.d 4.4 | 10.33 (−0.82) |
| xp1.d | 18.6 | vdd 5.9, vss 5.3, c 4.4 | 10.64 (−0.51) |
| xp2.c | 19.2 | vss 7.0, vdd 4.6 | 10.61 (−0.54) |
| f | 10.6 (vs 5.4 device) | vss 6.5, out 1.5 | 10.83 (−0.32) |
| xp1/xp2 a, b, s5, s2 | 22–45 each | | −0.04 … −0.24 each |
| v2 | 31.9 | **out 13.6**, vss 7.5 | 11.68 (+0.53: the v2–out coupling is a lead) |
| out / v1 | 56.3 / 29.7 | v2 13.6, vss 20.9 / vss 12.8, out 5.0 | 11.29 / 11.10 |
| every N-cell net (xn1.*, xn2.*, e) | 12–40 each | | 11.08 … 11.15 (no effect at the signal ground) |

| strip group | tt_27_1.80 | tt_-40_1.80 (base 42.65) |
|---|---|---|
| x1 of both P cells | **6.98** | **26.49** |
| x1 + x2 of both P cells | 6.85 | – |
| P mirror/composite nets (a,b,c,d,s2,s5 both, f) | 8.19 | – |
| all P-internal nets | 4.31 | 23.78 |
| all P-internal + v1,v2,out | 4.58 | – |
| all C | 4.58 | 24.03 |

About two thirds of the extra 6.6 deg at typ comes from wiring on the two P-cell **x1** nets (+50 fF
total over both cells, about half of it to vdd, plus the x1–x2 coupling). The remaining third comes from the
P mirror nets, mainly c, d and f. The N cells add nothing at the signal ground.

## 3. tt_-40_1.80: the P divider current collapses

| P cell (xp1) | tt_27_1.80 | tt_-40_1.80 |
|---|---|---|
| divider current M1/M1d (two stacked subthreshold lvt PMOS between vdd and v1 = 0.9 V) | 144 nA | **11.4 nA** |
| gm M1 / gm M1d | 1.79 / 2.59 uS | 0.233 / 0.275 uS |
| C(x1), device only | 34.5 fF | 33.4 fF |
| x1 pole g/2πC | 20.6 MHz | **2.47 MHz** (at the measurement frequency) |
| v(x1) lag at 2.4 MHz | 2.7 deg | **22.3 deg** (output 24.0) |
| phase_24, x1 C cancelled in both cells | −1.26 | −25.1 |
| phase_24, mirror-chain C cancelled | 2.73 | 22.30 (the mirrors are only ~1.7 deg) |
| M21/M51 composite PMOS (gate Vcp) vds−vdsat | 0.133 V | 0.055 V (near triode; Vcp = 0.13 V) |
| mirror currents (MA/MB, MD, MP9) | 4.9 / 4.8 / 2.2 uA | 5.0 / 4.9 / 2.1 uA (unchanged) |

So 22 of the 24 deg come from one node. The x1 pole is set by the subthreshold divider current. Two stacked
|Vgs| have to share vdd − CM = 0.9 V, so the current follows Vt exponentially (×12.6 from 27 to −40 C). The
same thing explains the tt_-40_1.71 point (29 deg) and the ss/sf −40 points. At ss_-40_1.71 and sf_-40_1.71
the OTA is not working at all: Gm 0.78 / 0.80 uA/V, Vcn and Vcp untunable. The N divider is weaker still
(45 nA at 27 C, 11 nA at −40 C, C(x1) 58 fF → 5.4 MHz at 27 C). Its nodes lag 10–20 deg but do not show in
phase_24, because the N rectifier is off at the signal ground. They will show once the N side conducts
(|v| > T/Gm).

## 4. Changes tried (study copies, nothing in ota/ edited)

**(a) Compensated attenuator: Cff from the input to x1 (and ref to x2) in pcell.** The x1 node is a divider
made of conductances, gm1/(gm1+gm1d) ≈ 0.40. Making its capacitive ratio equal turns the pole and the
Cgs zero into a cancelling doublet. Because both gm scale with the same subthreshold current, the balance
holds over temperature. Netlist: `run/study/ota_cff<N>.spice` (adds `Cff in x1`, `Cffr ref x2` to .subckt pcell).

| Cff (fF) | sch tt_27_1.80 | sch tt_-40_1.80 |  | pex Cff (fF) | pex tt_27_1.80 | pex tt_-40_1.80 |
|---|---|---|---|---|---|---|
| 0 | 4.59 | 24.02 | | 0 | 11.15 | 42.65 |
| 10 | 2.07 | 5.76 | | 30 | 3.74 | 5.48 |
| 14 | 1.08 | 1.61 | | 40 | 1.51 | 2.84 |
| **16** | **0.58** | **0.04** | | 44 | 0.67 | 2.17 |
| 17 | 0.34 | −0.65 | | **46** | **0.25** | **1.88** |
| 20 | −0.39 | −2.34 | | 50 | −0.55 | 1.41 |

(pex values at −40 C printed as −357…−358 are 360-deg wraps of +1.4…+2.8.) Gm does not change (13.29 / 16.37 uA/V).

Bench over PVT with Cff = 16 fF, schematic. The bench retunes Vcn/Vcp. Commands:
`tclsh ota/bench.tcl -set "<13 points>" -view sch` and
`... -view schcff16 -netlist run/study/ota_cff16.spice`. Gm, Vcn and Vcp are identical to baseline.

| point | Gm (uA/V) | phase_24 baseline | phase_24 Cff 16 fF |
|---|---|---|---|
| tt_-40_1.71 | 15.93 | 29.15 | −0.21 |
| tt_-40_1.80 | 16.37 | 23.99 | 0.04 |
| tt_-40_1.89 | 14.84 | 17.48 | 0.34 |
| tt_27_1.71 | 14.73 | 5.76 | 0.49 |
| tt_27_1.80 | 13.29 | 4.59 | 0.58 |
| tt_27_1.89 | 11.67 | 3.75 | 0.67 |
| tt_125_1.71 | 10.78 | 2.90 | 1.66 |
| tt_125_1.80 | 10.16 | 2.69 | 1.71 |
| tt_125_1.89 | 9.74 | 2.53 | 1.78 |
| ss_125_1.71 | 12.56 | 3.88 | 1.31 |
| ff_-40_1.89 | 12.74 | 4.73 | 0.46 |
| ss_-40_1.71 | 0.78 (dead) | 27.77 | 16.66 |
| sf_-40_1.71 | 0.80 (dead) | 19.58 | 17.10 |

At 125 C the residual is the mirror chain. Node lags at tt_125_1.80 with Cff 16 fF: x1 −1.39 (over-compensated),
b −0.53, d +0.05, c +1.42, f +1.82.

**(b) Raising the divider current by sizing** (sch, Vcn/Vcp held, phase_24 tt27 / tt-40, Gm tt27):

| change (pcell M1/M4 and M1d/M4d) | tt_27 | tt_-40 | Gm tt_27 (not retuned) |
|---|---|---|---|
| baseline (M1 0.97/2, M1d 4.45/1) | 4.59 | 24.02 | 13.29 |
| W ×2 | 3.98 | 20.98 | 14.07 |
| W ×4 | 3.41 | 18.37 | 15.94 |
| L halved, W/L kept (M1 0.485/1, M1d 2.22/0.5): 295 nA, C(x1) 23.3 fF | 2.95 | 8.82 | 15.25 |

Widening helps little because C(x1) grows with M1d. Shorter L helps more: g/C ∝ 1/L². But the divider
stays exponential in Vt, and Gm moves, so Vcn/Vcp would need retuning.

## Recommendations (expected improvement)
1. **Add Cff ≈ 16 fF (sch) from in to x1 and from ref to x2 in pcell.** Size it as a ratio:
   Cff ≈ (k·C_x1 − C_gs1)/(1−k), with k = gm1/(gm1+gm1d) ≈ 0.4. With the present layout it has to be ≈ 45 fF,
   because the x1 wiring adds about 25 fF. A MIM or MOM cap beside M1 would do. Measured: sch 4.6 → 0.6 deg
   (tt27) and 24 → 0.04 deg (tt-40); pex 11.2 → 0.25 deg (tt27) and 42.7 → 1.9 deg (tt-40). Do the same in
   ncell for when the N side conducts (not measured: phase_24 does not exercise it). Cost: +16…45 fF on each
   OTA input.
2. **Layout: x1/x2 of both P cells.** Shorten and narrow them, route them away from vdd (12.7 fF to vdd on xp1.x1),
   and shield or separate x1 from x2 (5.4 fF). Stripping those nets recovers 4.2–4.3 deg of the 6.6 deg
   pex penalty. Also route xp1.c/xp1.d and f with less wiring (−0.8, −0.5, −0.3 deg each). Keep v2 away
   from out (13.6 fF).
3. **The remaining ~1.5–2.8 deg is the mirror chain** b→d→c(→f), poles at 220–610 MHz with 2–5 uA mirrors.
   That is 1.7 deg at 125 C even with Cff. Reaching < 0.47 deg at every PVT point needs either about 3–4×
   the mirror current (or shorter-L mirrors), fewer mirror stages on the v2 path (f), or a small
   deliberate over-compensation with Cff (x1 lead −1.4 deg at 125 C already offsets part of it).
4. **Divider bias**: its current follows Vt exponentially (144 → 11 nA from 27 to −40 C). A bias current
   instead of the two-Vgs stack, or shorter L (2.95 / 8.8 deg measured), fixes the cause rather than
   cancelling the pole. The −40 C Vcn tuning failure and the dead ss/sf −40 C 1.71 V points are separate
   headroom problems (ota.vcn_headroom fails in the hand view too).
