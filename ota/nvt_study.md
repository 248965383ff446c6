# Study: native NMOS (sky130_fd_pr__nfet_03v3_nvt) in the N-gm cell

Question: with the kit's native NMOS for the N-cell NMOS devices (divider follower/diode
M1/M1d/M4/M4d and composite M21/M51, see `ota/draw.tcl` ncell), are the dead zone and the
control-voltage headroom problem of the lvt design (docs/milestone1.md sections 1-2) gone
over the 45 PVT points of `lib/corners.tcl`?

Short answer: **no, not on its own.** The native device fixes the N side: the Vcn floor drops
from 1.716 V to 0.822 V (worst case), and with a wider N window the N cell covers the whole
range above the signal ground. The gap between the cells is still there, though. It has moved
to the P side: below VDD/2 the P cell (lvt PMOS) starts only at VDD - 2|VtP|, so up to 0.562 V
below the signal ground stays uncovered (sf_-40_1.71). Vcp also goes below 0 V at cold
corners, unchanged. At transistor level (tt only), native devices with a drain-side load like
the N-OTA's (a PMOS diode) bring in a new headroom limit: with Vt near 0, M21 and the follower
stay saturated only while V(a) is roughly above Vcn and V1. Body effect (native devices
sit in the substrate) raises the Vcn the cell needs.

Figures from commit 1a94331 (the commit that recorded this study together with the devices/sqlaw.tcl
and ota/hand.tcl changes it used), by the command given with each figure set.

## 1. Device figures (devices/sqlaw.tcl, extended)

`devices/sqlaw.tcl` now lets a device carry its own W, lengths and VGS sweep start (`bins`).
`nfet_03v3_nvt` runs at W = 10 um, L = 0.5/0.6/0.8 um (legal bins), with the sweep from
-0.5 V. The binned devices run as their own bench (`sqlaw_bins`, `sqlaw_bins_mc`). Their
figures are merged into `sqlaw.res`/`sqlaw_mc.res`, and the decks of the existing devices are
unchanged. Checked: the existing devices' lines in both files are byte-identical to a run made
before the change, and the `ota/hand.tcl` log and `hand.res` are byte-identical too.

Figures from commit 1a94331, `tclsh devices/sqlaw.tcl -set full -seeds 30` (also run via `make hand`).
Min..max over the 45 PVT points; sigma over 30 `tt_mm` seeds; lambda = gds/ID at |VDS| = 0.9 V (tt_27_1.80).

| device | W um | L um | K' typ uA/V2 | K' min..max | Vt typ V | Vt min..max | dVt at VSB 0.45 V typ (min..max) | sigma Vt (n) | lambda 1/V |
|---|---|---|---|---|---|---|---|---|---|
| nfet_03v3_nvt | 10 | 0.5 | 509.6 | 338.4..814.5 | -0.051 | -0.069..+0.004 | +0.002 (-0.004..+0.027) | 0.3 mV (30) | 0.622 |
| nfet_03v3_nvt | 10 | 0.6 | 213.2 | 143.5..312.0 | -0.007 | -0.078..+0.104 | +0.064 (+0.019..+0.067) | 2.7 mV (30) | - |
| nfet_03v3_nvt | 10 | 0.8 | 211.2 | 141.6..312.6 | -0.005 | -0.076..+0.113 | +0.067 (+0.019..+0.071) | 2.4 mV (30) | 0.554 |
| nfet_01v8_lvt (reference) | 5 | 1 | 234.4 | 156.7..339.5 | +0.457 | +0.358..+0.541 | +0.075 (+0.074..+0.076) | 2.6 mV (30) | 0.148 |

The L = 0.5 um bin looks unlike the other two: K' is 2.4x higher, there is almost no body
effect, and the Monte Carlo sigma is 0.3 mV. The study therefore uses L = 0.8 um. A probe at
tt/27 (W = 0.42, 1, 4, 10 um, L = 0.8 um) gave K' 196-211 uA/V2 and Vt -0.005..+0.006 V, so
the W = 10 figures also hold for narrow devices.

## 2. Hand analysis (ota/hand.tcl, new study options)

New options: `-devd` (divider NMOS; `-devn` then sets only the composite NMOS), `-devnp`
(the P cell's composite NMOS), `-Ln -Ld -Lp -Lnp` (lengths), `-wn` (N-cell window) and `-out`
(results file, so a study does not overwrite `run/ota/hand/hand.res`). With none of them given,
the output is byte-identical to before. `tclsh ota/hand.tcl -devn nfet_03v3_nvt -L 0.5` works.
Run with different options, the script prints extra `study:` lines: the window edges, the
input range on each side of VDD/2 that the cell owning that side does not cover linearly
(the rectifiers pass the N cell above VDD/2 and the P cell below it), and Keq/Kd over the corners.

Figures from commit 1a94331, these runs (each with `-out /tmp/nvt/<run>.res`):

- base: `tclsh ota/hand.tcl`
- B: `tclsh ota/hand.tcl -devn nfet_03v3_nvt -L 0.5` (everything at L = 0.5, P-cell composite NMOS native as well)
- mixed D: `tclsh ota/hand.tcl -devn nfet_03v3_nvt -Ln 0.8 -Ld 1 -devd nfet_01v8_lvt -Lp 1 -devnp nfet_01v8_lvt`
- C(wn): `tclsh ota/hand.tcl -devn nfet_03v3_nvt -Ln 0.8 -Lp 1 -devnp nfet_01v8_lvt -wn <wn>` (native N cell, P cell unchanged)
- E2.5: `tclsh ota/hand.tcl -devn nfet_03v3_nvt -Ln 0.8 -Lp 1 -devnp nfet_03v3_nvt -Lnp 0.8 -wn 2.5` (native NMOS in the P cell's composite as well)

Gm = 10 uA/V, s = 0.33. Vcn/Vcp ranges cover 45 PVT points x Gm 0.8/1.0/1.2; the other
columns are at nominal Gm. "Old dead" is the existing N-on minus P-on figure. "Uncovered N/P"
is the part of 0.2..1.6 V on that cell's side of VDD/2 that lies outside its window (worst corner).

| run | Vcn floor max V | Vcn max V (1.71-max) [pts > VDD-0.15] | Vcp min V [pts < 0.15] | old dead V | uncovered N / P V | N window worst edges V | CM range V | Iq typ / worst uA | Keq/Kd | N cell diode W/L, Kd uA/V2, follower W/L, M21 W/L |
|---|---|---|---|---|---|---|---|---|---|---|
| base (lvt) | 1.716 | 1.877 (-0.167) [42/135] | -0.329 [45/135] | +0.667 | 0.227 / 0.562 | 1.081..1.487 | 0.48..1.49 | 54.1 / 99.4 | 0.897..1.078 | 0.924, 216.6, 0.101, 3.696 |
| B nvt L0.5 | 0.580 | 0.814 (0.896) [0] | 0.284 [0] | -0.466 | 0.745 / 0.473 | 0.009..0.385 | 0.57..0.39 | 66.1 / 129.6 | 0.705..1.239 | 0.425, 216.6, 0.046, 1.700 |
| D mixed (nvt M21 only) | 1.269 | 1.430 (0.280) [0] | -0.329 [45] | +0.667 | 0.227 / 0.562 | 1.081..1.487 | 0.48..1.49 | 54.1 / 99.4 | 0.895..1.260 | 0.924, 216.6, 0.101, 4.101 |
| C wn 0.75 | 0.822 | 0.982 (0.728) [0] | -0.329 [45] | -0.236 | 0.745 / 0.562 | 0.226..0.522 | 0.48..0.52 | 63.8 / 123.2 | 0.885..1.048 | 1.025, 216.6, 0.112, 4.101 |
| C wn 2.0 | 0.822 | 1.248 (0.462) [0] | -0.329 [45] | -0.236 | 0.232 / 0.562 | 0.226..1.368 | 0.48..1.37 | 61.0 / 98.2 | 0.885..1.048 | 0.385, 81.2, 0.042, 1.538 |
| C wn 2.5 | 0.822 | 1.355 (0.355) [0] | -0.329 [45] | -0.236 | 0.000 / 0.562 | 0.226..1.706 | 0.48..1.71 | 71.1 / 102.1 | 0.885..1.048 | 0.308, 65.0, 0.033, 1.230 |
| E wn 2.5 | 0.822 | 1.355 (0.355) [0] | 0.144 [1] | -0.236 | 0.000 / 0.562 | 0.226..1.706 | 0.48..1.71 | 71.1 / 102.1 | 0.885..1.048 | 0.308, 65.0, 0.033, 1.230 |

What the table shows:

- **Vcn headroom is solved** by a native composite NMOS. The floor becomes VtD + VtN21 + |VtP|:
  0.822 V worst with the whole N cell native, 1.269 V in the mixed option. No (corner, Gm)
  point has Vcn above VDD - 0.15 V. In the mixed option (D) the divider stays lvt, so the N
  window, and with it the gap, does not move.
- **The opposite problem.** With VtN near 0 the N window starts at 2VtN (about -0.15..+0.23 V).
  At the milestone window (0.75 V) it then ends at 0.52 V or lower, **below** the signal
  ground, so the N cell is off above VDD/2 (runs B and C0.75: 0.745 V of the N side uncovered).
  The "old dead" column turns negative and looks good, but it no longer measures coverage.
  Covering 0.9..1.6 V at every corner takes wn of about 2.5 V: windows move by 2dVt, and Kd
  follows K' (142..313 uA/V2).
- **Does the cancellation still hold?** The square terms of the fifth-order thesis (section
  2.2.2, eqs. (2.16)-(2.19), restated in the header of ota/hand.tcl) cancel if: every device is
  saturated inside (2.21); the follower and diode share one Vt, so that X is affine in V; and
  Keq = Kd. Overlapping windows do not matter, because
  each rectifier passes only its own side of VDD/2. The divider and composite Vts need not be
  equal: (VtD - VtN21) only shifts Vcn, which is why the mixed option is consistent. Keq/Kd
  stays within 0.885..1.048 (all-native) against 0.897..1.078 today. In the mixed option it
  widens to 0.895..1.260, because nvt and lvt K' track differently. What breaks the cancellation
  here is the device, not the algebra: (a) native devices sit in the p-substrate, so the bodies
  of the follower and M21 cannot be tied to their sources (Vt +0.067 V at VSB 0.45 V), and X
  is no longer affine; (b) lambda is 0.55/V (0.15/V for lvt); (c) the saturation limits (2.21)
  now reach the drain side (section 3).
- **The P side is untouched.** The P cell still conducts only below VDD - 2|VtP|, which leaves
  0.562 V uncovered below VDD/2 at sf_-40_1.71. Vcp reaches -0.329 V (45 of 135 points below
  0.15 V). A native NMOS in the P cell's composites (run E) lifts Vcp min to 0.144 V (1 of 135
  points below 0.15 V) but does not move the P window, which is set by the PMOS alone.
- **Legal sizes.** The native model exists at discrete W/L only, and the smallest single device
  is 0.42/0.8 (W/L 0.525). The native divider needs W/L 0.308 (diode) and 0.033 (follower) at
  wn = 2.5 V, which means series stacks of 0.42/0.8 devices (the check in section 3 used 2 for the
  diode and 16 for the follower).
- Iq rises (71.1 uA typical against 54.1 uA), because the N dividers now carry current at
  the signal ground.

## 3. Transistor-level check, one N cell, tt/27/1.8 only (scratch, /tmp/nvt/cell)

Figures from commit 1a94331 (kit models of that tree; scratch decks, not kept). The scratch files
were in /tmp/nvt/cell (gen.py writes the deck, run.py bisects Vcn to
Gm(0) = 10 uA/V at V1 = ref = 0.9 V, then sweeps V1 from 0.1 to 1.7 V). Nothing is in the repo.
The native cell uses legal bins only: follower 16 x 0.42/0.8 in series, diode 2 x 0.42/0.8 in
series, M21 0.42/0.8 m = 2, M22 pfet_01v8_lvt 4.55/1 (Kn21 = Kp22 = 4 Kd, as in hand.tcl).
The lvt cell has the sizes of ota/draw.tcl. Io = Ia - Ib. eps is eq. (2.33) of the fifth-order
thesis (section 2.5), with Vin = V1 - 0.9 and |Vin| >= 0.02 V. Loads: "diode" = pfet_01v8_lvt 8/1 diodes as in nota;
"ideal" = a and b held at 1.8 V. Body "src" = bodies tied to sources (the repo's deep-nwell
assumption); "sub" = native bodies on vss (substrate).

| cell | body | load | Vcn for Gm(0) = 10 uA/V | worst eps V1 0.92..1.6 | worst eps V1 0.2..0.88 | dIo/dV1 uA/V at 0.2/0.5/0.9/1.3/1.6 |
|---|---|---|---|---|---|---|
| lvt (repo) | src | diode | 1.434 | -31.6 % (1.390) | +154.3 % (0.200) | 35.17/28.32/10.00/6.30/8.50 |
| lvt (repo) | src | ideal | 1.428 | -30.8 % (1.380) | +156.3 % (0.200) | 32.95/28.83/9.99/6.40/8.77 |
| nvt | src | diode | 1.443 | -19.8 % (1.600) | +9.9 % (0.200) | 11.82/11.09/10.00/7.70/5.24 |
| nvt | sub | diode | 1.800 (bisection limit; Gm(0) only 9.62 uA/V) | -12.9 % (1.600) | +12.2 % (0.200) | 11.56/10.97/9.62/8.56/6.08 |
| nvt | src | ideal | 1.133 | -5.4 % (1.600) | +8.9 % (0.200) | 11.58/10.98/10.00/9.39/8.89 |
| nvt | sub | ideal | 1.361 | -6.8 % (1.600) | +11.4 % (0.200) | 11.86/11.33/10.00/9.22/8.67 |

The lvt rows are the N cell on its own (no rectifier, no P cell): below 0.9 V they show that
side is outside its window, not an OTA error. Read them only for the N side. With ideal loads,
the native cell needs Vcn = 1.133 V, and substrate bodies raise that to 1.361 V. With the N-OTA's PMOS diode loads, V(a) was 1.09..1.12 V over the sweep.
That is below the Vcn the cell needs and below V1 at the top of the range. Read from these figures
(not a separate measurement): a Vt ~ 0 composite M21 and follower M1 then leave saturation,
which costs both the Vcn headroom and linearity. No native configuration reached |eps| <= 4 %
over 0.92..1.6 V, even at tt.

## 4. Layout (Magic, sky130A tech)

Figures from commit 1a94331. Batch run (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc g.tcl`,
scratch in /tmp/nvt/mag). `magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt nvt1 w 1.0 l 0.5 nf 1`
generates a cell with the layers pwell, nnmos, mvndiff, mvpsubdiff (the guard ring), poly and
local interconnect/metal1. `drc(full)` gives 0 errors on it, and on w 0.42 l 0.8. Extraction
returns `sky130_fd_pr__nfet_03v3_nvt ... w=1 l=0.5`, with the body on the guard-ring net. The
generator's defaults (lmin 0.50, wmin 0.42) have no deep-nwell option. Whether a native device
may sit in an isolated p-well inside deep n-well was not checked. The tech file's device lines
give its body as `pwell,space/w`.

## Conclusion and risks

- A native NMOS in the N cell removes the Vcn headroom problem (floor 0.822 V, max Vcn
  1.355 V at wn = 2.5 V). It does not remove the dead zone of the N/P architecture: the gap
  moves to the P side (0.562 V below VDD/2 at sf_-40_1.71), and Vcp still goes negative unless
  the P cell's composite NMOS is native too. Even then Vcp min is 0.144 V. The requirement's
  linearity row stays out of reach in the hand analysis.
- A native N window reaching from near 0 V to 1.7 V would let one N cell cover the whole input
  range, so the rectified N/P split that exists only because of 2VtN would no longer be needed.
  That is an architecture change, and the transistor check shows it would also need drain
  headroom (V(a) above Vcn and above V1), i.e. a different output mirror than the nota PMOS diodes.
- Risks: nfet_03v3_nvt is a 3.3 V thick-oxide class (HVI/LVID layers, mvndiff spacing rules,
  larger area); the model is binned (the L = 0.5 bin's figures look suspect: near-zero body
  effect, sigma 0.3 mV); bodies on the substrate unless an isolated p-well is allowed (unchecked; they add +0.067 V of Vt at
  VSB 0.45 V and raise Vcn at tt from 1.133 V to 1.361 V); lambda about 0.55/V; series stacks (16
  devices for the follower in the check); matching sigma Vt 2.4 mV at 10/0.8 (lvt 2.6 mV at 5/1); only tt
  was simulated at transistor level.
