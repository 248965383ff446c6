# Sizes of the rail-to-rail OTA (r2r), one place: r2r/draw.tcl draws them, r2r/hand.tcl
# analyses them. Widths and lengths in um; n = number of fingers (nf, each finger W/n wide)
# for a device that is a multiple of a unit; currents are the design values from ib = 1 uA.
namespace eval r2r_sizes {
    variable ib 1e-6
    # name        model            W     L    nf   role
    variable fets {
        MN0  nfet_01v8       4     4    1   "bias diode, ib = 1 uA"
        MN1  nfet_01v8       4     4    1   "1 uA into the PMOS bias diode MP0"
        MP0  pfet_01v8       4     1    1   "PMOS bias diode pb (1 uA)"
        MT1  nfet_01v8      40     4   10   "tail of side 1, 10 uA"
        MT2  nfet_01v8      40     4   10   "tail of side 2, 10 uA"
        MA1  nfet_03v3_nvt  10   0.8    1   "direct input device, side 1 (native)"
        MA2  nfet_03v3_nvt  10   0.8    1   "direct input device, side 2 (native)"
        MB1  nfet_03v3_nvt  10   0.8    1   "level-shifted input device, side 1 (native)"
        MB2  nfet_03v3_nvt  10   0.8    1   "level-shifted input device, side 2 (native)"
        MP1  pfet_01v8      80     1   20   "fold source of side 1, 20 uA"
        MP2  pfet_01v8      80     1   20   "fold source of side 2, 20 uA"
        MC1  pfet_01v8_lvt  20   1    1   "steering: fold current of side 1 to the mirror (gate vt)"
        MD1  pfet_01v8_lvt  20   1    1   "steering: fold current of side 1 dumped (gate vtr)"
        MC2  pfet_01v8_lvt  20   1    1   "steering: fold current of side 2 to out (gate vt)"
        MD2  pfet_01v8_lvt  20   1    1   "steering: fold current of side 2 dumped (gate vtr)"
        ME1  pfet_01v8_lvt  10     2    1   "PMOS cascode, side 1"
        ME2  pfet_01v8_lvt  10     2    1   "PMOS cascode, side 2 (out)"
        MM1C nfet_01v8       4     2    1   "NMOS mirror cascode, diode side"
        MM1  nfet_01v8       4     2    1   "NMOS mirror, diode side (gate f1)"
        MM2C nfet_01v8       4     2    1   "NMOS mirror cascode, out side"
        MM2  nfet_01v8       4     2    1   "NMOS mirror, out side"
        MTR  pfet_01v8_lvt 0.55 0.5    1   "vtr diode (steering reference, 1 uA)"
        MNR  nfet_01v8       4     4    1   "1 uA sink of MTR"
        MPC  pfet_01v8_lvt 0.42    4    1   "vcp diode (PMOS cascode bias, 1 uA)"
        MNC  nfet_01v8       4     4    1   "1 uA sink of MPC"
        MPN  pfet_01v8       4     1    1   "1 uA into the vcn diode"
        MNN  nfet_01v8    0.42     8    1   "vcn diode (NMOS cascode bias)"
        MF1  pfet_01v8_lvt   4     1    1   "level shifter: source follower of v1 (body to source)"
        MF2  pfet_01v8_lvt   4     1    1   "level shifter: source follower of v2 (body to source)"
        MS1  pfet_01v8      16     1    4   "follower 1 source, 4 uA"
        MS2  pfet_01v8      16     1    4   "follower 2 source, 4 uA"
        MK1  nfet_01v8       8     4    2   "vb1 sink Id = 2 uA"
        MK2  nfet_01v8       8     4    2   "vb2 sink Id = 2 uA"
        MKC1 nfet_01v8       2     1    1   "cascode of MK1 (gate vcn): keeps RS from dividing vb"
        MKC2 nfet_01v8       2     1    1   "cascode of MK2 (gate vcn)"
        MQS1 pfet_01v8_lvt   4     8    1   "vb1 source: copy of the detector reference current"
        MQS2 pfet_01v8_lvt   4     8    1   "vb2 source: copy of the detector reference current"
        MQC1 pfet_01v8_lvt   4     1    1   "cascode of MQS1 (gate vcp)"
        MQC2 pfet_01v8_lvt   4     1    1   "cascode of MQS2 (gate vcp)"
        MDT  nfet_01v8       8     4    2   "CM detector tail Id = 2 uA"
        MQ1  nfet_03v3_nvt  10   0.8    1   "CM detector: sense device, gate m (midpoint of Rdeg)"
        MQR  nfet_03v3_nvt  10   0.8    1   "CM detector: reference device, gate vref"
        MQP  pfet_01v8_lvt   4     8    1   "CM detector: reference-branch diode qr"
        MPV  pfet_01v8       4     1    1   "1 uA into RV (node r = 1 uA x RV)"
        MRF  nfet_03v3_nvt   1   0.8    1   "native follower: vref = r - Vgs, the pair's current density (1 uA per um)"
        MRS  nfet_01v8       4     4    1   "1 uA sink of MRF"
    }
    # name  W(um)  L(um)   role  (res_high_po, W 0.35 um)
    variable res {
        RDA  0.35  35   "degeneration, s1 to m (half)"
        RDB  0.35  35   "degeneration, m to s2 (half)"
        RS1  0.35 500   "level-shift resistor vf1 to vb1"
        RS2  0.35 500   "level-shift resistor vf2 to vb2"
        RV   0.35 600   "r = 1 uA x RV = 0.6 V: the handover CM (vref = r - Vgs(native) tracks the pair)"
    }
    # MIM capacitor across the degeneration (phase lead): W = L um, MF units
    variable caps {
        CDG  4.9  1  "across Rdeg (s1 to s2): lead for the excess phase at 2.4 MHz"
    }
}
