# r2r: how the second OTA was chosen and sized (issue 13)

The thesis OTA (the fifth-order thesis, chapter II) cannot conduct at the 0.9 V signal ground at 1.8 V in sky130 (unmet reason
`deadzone`). This block is the ladder's second OTA, built on the principle of the third-order
thesis (Third-Order GM-C Filter with rail-to-rail input common-mode voltage, abstract): an NMOS
pair and a level-shifted NMOS pair, with a common-mode detector that hands the tail current over
between them. Numbers below were simulated with the kit models on the schematic (r2r/r2r.sch or
a scratch copy with one size changed), with the bench conventions of r2r/bench.tcl: vt tuned for
10 uA/V, eps of eq. (2.33) of the fifth-order thesis (section 2.5) over |vd| <= min(0.7, 2 CM,
2 (1.71 - CM)), CM 0.2..1.6 V. The hand analysis is r2r/hand.tcl, the datasheet DATASHEET.md.
Every figure here was recorded by commit 74238e3 (the commit that added this block), on its tree;
the command of each figure set is given with it.

## 1. Topology

Kept: per side, two native `nfet_03v3_nvt` devices share source, drain and tail: MA on the
input, MB on the input shifted up by a `pfet_01v8_lvt` source follower (MF, body to source). A
resistor (RDA + RDB, 70 kohm) degenerates the pair, so Gm ~ 1/R whichever of MA and MB carries
the tails. The detector senses the sources' common mode at the midpoint m of that resistor (free
of the differential signal) against vref and pulls the shifted gates down through RS as the
CM rises: at low CM it holds m at vref (the tails keep their headroom), and above the handover
CM the direct devices take the tails. The drains are folded into PMOS sources; a steering pair
per side (MC gate vt, MD gate vtr) divides the fold current between the output and a dump, so vt
tunes Gm by current division; PMOS cascodes and a cascoded NMOS mirror form the output.

Rejected (figures from the issue's study, checked in r2r/hand.tcl section 9: commit 74238e3,
`tclsh r2r/hand.tcl`):

| option | why not |
|---|---|
| weak-inversion pairs, tail handover (the third-order thesis's own, abstract) | linear only +/-8.5 mV (1 % Gm drop); THD -8 dB at 1.4 Vpp |
| the same behind a 25x input attenuator | 1.4-3 mW for 9 OTAs; 25x the input noise and the offset |
| two degenerated pairs, tail-current handover | a degenerated pair's Gm does not scale with its tail: in the overlap both carry It/2 and Gm is 1.83x the single pair's (hand) |
| one native degenerated pair | Gm within 4 % only over CM ~0.45-1.45 V (issue's study): no input at 0 V |

Devices beyond nfet_01v8/pfet_01v8 (the written, measured reasons; figures from commit 74238e3,
`tclsh devices/sqlaw.tcl -set full -seeds 30`, run/devices/sch/sqlaw.res):
- `nfet_03v3_nvt` (native, thick oxide, rated 3.3 V) for the four input devices, the detector
  and the vref replica: its VGS at 5 uA (W 10 L 0.8) is -0.18..+0.10 V over the 45 PVT points
  (`vgs5u_nfet_03v3_nvt`), so the direct pair's sources sit at or above its gates and it works
  down to an input of a few hundred mV; an nfet_01v8_lvt pair (VtN 0.34..0.58 V over PVT, W 5, L 0.5..2) would
  need a second shift for the whole lower half of the range.
- `pfet_01v8_lvt` for the followers, steering pair and cascodes: the follower's shift
  |VGS| at 5 uA is 0.35..0.87 V (`vgs5u_pfet_01v8_lvt`); with pfet_01v8 (|Vt| 0.76..1.14 V, W 5 L 1)
  the shifted input would leave the supply for any input above ~0.3 V at the cold corners.
- `res_high_po` (332 ohm/sq at W 1, mismatch sigma 0.3 % at W 1 L 50: `rsh_high_po`,
  `rval_high_po`) for the degeneration, the level-shift resistors and the handover reference.

## 2. Sizing steps that mattered (simulated, scratch copies of the schematic)

Figures recorded by commit 74238e3: each row from a scratch copy of the schematic with that one
change, with the bench conventions above (the copies were not kept).

| change | before | after |
|---|---|---|
| drains folded at ~VDD - 0.15 V instead of a PMOS mirror load | Gm collapses above CM 1.2 V | flat to CM 1.6 V |
| detector on the degeneration midpoint (CM loop) instead of on v1/v2 | eps 7-25 % at CM 0.4 (the detector followed the larger input) | 2 % at tt |
| steering devices MC/MD L 0.5 -> 1 um | eps 2.5 % at CM 0.9 (short-channel split) | 0.3 % (W 40) / 1.9 % (W 20) |
| follower MF W 2 L 1 -> W 4 L 1 (lower VSG) | cold corners: eps 12 % at CM 0.6 (follower out of headroom) | 3 % |
| vref = r - VGS(native replica) instead of 1 uA x R | handover moved with the native Vt (-0.18..+0.10 V over PVT) | handover at r = 0.6 V at every corner; hot CM 0.4: 7.8 -> 2.8 % |
| tail unit W 1 -> 4 um (VDsat of the 10 uA tails) | CM 0.4: 9 % at tt | 2.4 % |
| cascodes on the vb sink and source (MKC, MQC) | Gm at CM 0.2 -5 % (RS divides into their ro) | -2.5 % |
| vtr diode MTR W 0.7 -> 0.55, vcn diode MNN L 6 -> 8 | fold source MP at the triode edge (gds 76 uS), mirror MM2 at VDS 0.18 V: Gm*Rout 269..368 | 458..589 |
| CDG (MIM across the degeneration) 48 fF | excess phase +0.8..+1.7 deg at 2.4 MHz | -0.34..+0.19 deg at the CI points |

## 3. The full run (45 PVT points, 30 seeds; DATASHEET.md) and what would fix each miss

Figures from commit 74238e3, `tclsh r2r/bench.tcl -set full -seeds 30` (the run of DATASHEET.md).
The unmet list (unmet.tcl) holds the CI points only; the rows that miss elsewhere in the full
run, measured there (DATASHEET.md, "Known limits"):

| row | misses at | measured | cause | fix |
|---|---|---|---|---|
| thd (lossy integrator, 1.4 Vpp) | 40 of 45 points (passes only at -40 C, 1.89 V) | -42..-26 dB | the output swing: the integrator's output follows the 1.4 Vpp input, the OTA keeps Gm within 2 % only up to out_hi | fully differential ladder (half the swing per node) or a class-AB output |
| out_hi >= 1.45 V | 23 points: every 1.71 V point, 7 at 1.80 V (all 125 C, ff and fs 27 C), ff_125_1.89 | 1.27..1.45 V | fold source VDsat + steering VSD + PMOS cascode VDsat below VDD | as above; the cascode can go only with Gm*Rout's margin |
| out_lo <= 0.35 V | ff and sf at 125 C | 0.357..0.359 V | cascoded NMOS mirror at hot | a lower vcn (MNN) at the cost of Gm*Rout at cold |
| eps_worst | ff_125_1.71, sf_125_1.71; seed 15 of 30 at tt | 4.6, 7.1, 11.8 % | hot/1.71 V: the native VGS is negative, at CM 1.4-1.6 V the sources rise to the folded drains; seed 15: the fold current (MP 20 uA less MT 10 uA, two mirror families) falls below the peak signal current on one side and the output clips beyond vd 0.6 V | more fold current (Ip 20 -> 24 uA: +8 uA per OTA, past the Iq budget) or a fold bias that tracks the tails; tried: It 10 -> 9 uA fixes seed 15 (4.4 %) but ss_125_1.71 goes to 4.5 % and Gm*Rout to 338 at ff -40 C |
| gmcm_dev | sf_125_1.71, fs_125 (all three VDD) | 4.1..6.3 % | Gm at CM 1.6 V at hot (as eps) and at CM 0.2 V (the shifted path) | as eps |
| gm_rout | ff_125_1.71/1.80, sf_125_1.71 | 297..338 | the fold source MP and the mirror MM2 near triode at hot, low VDD | wider MP (lower VDsat; tried: phase +0.4 deg, eps at ss 125 C 4.6 %) |
| phase_24 | sf_-40_1.71; seed 15 | -0.56, +0.48 deg | CDG's lead is fixed, the lag of the weak-inversion nodes scales with T | a lead that tracks T (a MOS-C or a resistor of the other TC) |

Tried and rejected in the same run set: Rdeg 70 -> 100 kohm (Gm_pair lower, steering nearer
full): Gm*Rout 146..332, eps 7.5..9.3 % at hot 1.71 V; vtr diode W 0.42 (drains lower): eps
13 % on seed 15, 5.2 % at ss_125_1.71.

## 4. Limits found

Figures from commit 74238e3 (`tclsh r2r/hand.tcl` and the full run of section 3).

- No input common mode window at the cold slow corners lets both paths take the full
  +/-0.35 V: the follower needs v + |VGS(MF)| <= VDD - VDsat(MS), the direct path
  v >= VDsat(MT) + VGS_native; at 1.71 V and -40 C these overlap by less than 0.7 V (hand:
  section 2).
- Hot, 1.71 V, CM 1.4-1.6 V: the native VGS is negative (-0.18 V at sf 125 C), so the sources
  rise above the folded drains (~VDD - 0.1 V) and the direct pair leaves saturation.
- Output swing: see unmet reason `r2r_swing` (rows r2r.out_hi, r2r.thd).
- At low CM the shifted path adds a pole (RS with MB's gate): the phase row is read at
  CM 0.9 V (the direct path), where the ladder idles.
- Simulation: every DC point of this OTA needs ngspice's gmin stepping (~350 Newton iterations
  per point, ~50 ms); tolerances, KLU, rshunt and gmin options do not change it. The sweeps
  are kept short (eps in 10 mV, vt coarse then fine).
