# Matched groups of the OTA cells, in one place: read by ota/draw.tcl (it draws the dummy
# devices MDUM* of the schematics) and by signoff::build (lib/signoff.tcl: the default
# -groups of lib/layout.tcl, which places each group's devices side by side in its row in
# the order listed here, wherever the subckt is drawn flat: ota cells, tuning ntune/ptune).
#   match::groups: dict subckt -> list of groups; a group is the ordered list of its devices
#   (schematic names), a dummy MDUM* at each end. A dummy is a kit device of the group's
#   model, W and L (those of the group's first real device) with d = g = s = b on a rail:
#   NMOS on vss, PMOS on vdd; a cell without that rail ties the dummy to the other one.
#   The LVS netlists keep the dummies; the simulation netlists leave them out (lib/xschem.tcl:
#   only a MOSFET whose d g s b are one net; an MDUM* wired otherwise is an error there).
# Groups whose devices all share one size are merged into one row run (nota/pota: the four
# diode/copy devices of each mirror side), so every matched device has a same-size
# neighbour on both sides.
namespace eval match {
    variable groups [dict create \
        ncell {{MDUM1 M1 M4 MDUM2} {MDUM3 M1d M4d MDUM4} {MDUM5 M21 M51 MDUM6} {MDUM7 M22 M52 MDUM8}} \
        pcell {{MDUM1 M1 M4 MDUM2} {MDUM3 M1d M4d MDUM4} {MDUM5 M21 M51 MDUM6} {MDUM7 M22 M52 MDUM8}} \
        nota  {{MDUM1 MA MA2 MB2 MB MDUM2} {MDUM3 MN10 MN9 MD2 MD MDUM4}} \
        pota  {{MDUM1 MP10 MP9 MD2 MD MDUM2} {MDUM3 MA MA2 MB2 MB MDUM4}} \
        ota   {{MDUM1 ME ME2 MDUM2} {MDUM3 MF MF2 MDUM4}}]
}
