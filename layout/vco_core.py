import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
layers = {"GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal2": (10, 0), "Metal2.pin": (10, 2),
          "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal4": (50, 0), "Metal4.pin": (50, 2),
          "Metal5": (67, 0), "TopMetal1": (126, 0)}
layer = {name: layout.layer(*number) for name, number in layers.items()}
metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
cell = None


def rect(name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(x1, y1, x2, y2, width=0.16, metal="Metal1"):
    half = width / 2
    rect(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def place(device, params, x, y):
    pcell = layout.create_cell(device, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(x, y)))


# inner pads of a single via through several levels are padded to the minimum metal area
def via(bottom, upper, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}, x, y)
    if columns * rows == 1:
        for metal in metals[metals.index(bottom) + 1:metals.index(upper)]:
            rect(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(metal, text, x, y):
    rect(metal, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(metal + ".pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    cell.shapes(layer[metal + ".pin"]).insert(db.DText(text, db.DTrans(x, y)))


# one pmos pcell, measured before it is placed: activ box, strip and gate positions
# fingers under 0.3 um get contact pads wider than the channel and a longer pitch
def measured(width, length, count=1):
    pcell = layout.create_cell("pmos", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": count})
    activ = db.DBox()
    centres = {5: set(), 6: set()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        for shape in pcell.shapes(index).each():
            if info.layer == 1:
                activ += shape.dbbox()
            elif info.layer in centres:
                centres[info.layer].add(round(shape.dbbox().center().x, 3))
    return pcell, activ, sorted(centres[6]), sorted(centres[5])


# one pcell row, whose pitch holds for fingers 0.3 um wide or more
def row(device, x, y, finger, count, length):
    place(device, {"w": f"{finger * count:.3f}u", "l": f"{length:.3f}u", "ng": count}, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + i * pitch for i in range(count + 1)]
    gates = [x + 0.34 + length / 2 + i * pitch for i in range(count)]
    return strips, gates


# reach draws the pad only towards one strip, leaving room for the strip on the other side
def contact(x, y, reach=None):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if reach is None:
        rect("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
    else:
        rect("Metal1", min(x, reach) - 0.08, y - 0.13, max(x, reach) + 0.08, y + 0.13)


# gates carried past the activ edge to a 0.4 um poly bar, which also runs under contacts off the gates
def strap(gates, length, edge, direction, contacts=None, offset=0.46, reach=None):
    far = edge + direction * (offset + 0.4)
    for x in gates:
        rect("GatPoly", x - length / 2, edge, x + length / 2, far)
    spots = gates if contacts is None else contacts
    left = min(min(gates) - length / 2, min(spots) - 0.15)
    right = max(max(gates) + length / 2, max(spots) + 0.15)
    rect("GatPoly", left, edge + direction * offset, right, far)
    middle = edge + direction * (offset + 0.2)
    for x in spots:
        contact(x, middle, reach)
    return middle


# one finger on its own activ with gate, source and drain joined, so that lvs drops it
def dummy(device, x, y, finger, length, direction):
    strips, gates = row(device, x, y, finger, 1, length)
    tie = strap(gates, length, y if direction < 0 else y + finger, direction)
    for strip in strips:
        wire(strip, tie, strip, y + finger / 2)
    rect("Metal1", strips[0] - 0.08, tie - 0.13, strips[1] + 0.08, tie + 0.13)
    return gates[0], tie


# ring stage, drawn once and placed four times around the ring centre
# the top cell draws both rails, vss centred at local y 0.5 and vdd at top_y + 0.5
width = 18.0
tail_y, pair_y, load_y, top_y = 2.1, 7.1, 10.7, 13.75
tail_bus, pin_y = 5.23, 2.9
column = {"outp": width - 0.6, "inp": width - 1.2, "inn": width - 1.8, "outn": width - 2.4}

stage = layout.create_cell("ring_stage")
cell = stage

# tails, coarse and fine fingers as c c f c c f f c c f c c
strips, gates = row("nmos", 0.57, tail_y, 2.0, 12, 1.0)
fine = [gates[i] for i in (2, 5, 6, 9)]
coarse = [gates[i] for i in (0, 1, 3, 4, 7, 8, 10, 11)]
vbn_y = strap(coarse, 1.0, tail_y, -1)
vbf_y = strap(fine, 1.0, tail_y + 2.0, +1)
for fingers, y in ((coarse, vbn_y), (fine, vbf_y)):
    for x in fingers:
        via("Metal1", "Metal2", x, y)
    wire(0.0, y, width, y, 0.2, "Metal2")
for x in strips[0::2]:
    wire(x, 0.5, x, tail_y + 1.0)
for x in strips[1::2]:
    wire(x, tail_y + 1.0, x, tail_bus)
    via("Metal1", "Metal2", x, tail_bus)
wire(strips[1], tail_bus, strips[-2], tail_bus, 0.2, "Metal2")
tail_vss = strips[4], strips[8]

# pair, eight 2 um fingers as a a b b b b a a (a is xmp, b is xmn) with the tail on the even strips
# every drain strip is shared by two fingers of one side, which gives both outputs the same junction
pair_x = width / 2 - 2.27
strips, gates = row("nmos", pair_x, pair_y, 2.0, 8, 0.15)
for x in strips[0::2]:
    wire(x, tail_bus, x, pair_y + 0.5)
for x in strips[0::4]:
    via("Metal1", "Metal2", x, tail_bus)
wire(strips[0], tail_bus, strips[-1], tail_bus, 0.21)
for x in (strips[3], strips[5]):
    via("Metal1", "Metal2", x, pair_y + 0.25)
wire(strips[3], pair_y + 0.25, column["outp"], pair_y + 0.25, 0.2, "Metal2")
for x in (strips[1], strips[7]):
    via("Metal1", "Metal2", x, pair_y + 0.75)
wire(strips[1], pair_y + 0.75, strips[8], pair_y + 0.75, 0.2, "Metal2")
wire(strips[8], pair_y + 0.75, strips[8], pair_y + 1.65, 0.2, "Metal2")
wire(strips[8], pair_y + 1.65, column["outn"], pair_y + 1.65, 0.2, "Metal2")

# pair inputs, three gate bars below the row, contacted under drain strips clear of the sources,
# and joined on metal4 so that neither input passes close to the tail bus
contact_y = strap(gates[2:6], 0.15, pair_y, -1, [strips[3], strips[5]])
for fingers, drain in ((gates[:2], strips[1]), (gates[6:], strips[7])):
    strap(fingers, 0.15, pair_y, -1, [drain])
for x in strips[1:8:2]:
    via("Metal1", "Metal4", x, contact_y)
for name, pads, y in (("inn", strips[3:6:2], pair_y - 0.2), ("inp", strips[1:8:6], pair_y - 1.3)):
    for x in pads:
        wire(x, contact_y, x, y, 0.2, "Metal4")
    wire(pads[0], y, column[name], y, 0.2, "Metal4")
    via("Metal3", "Metal4", column[name], y)
    wire(column[name], pin_y, column[name], y, 0.2, "Metal3")

# dummies go to vss strips of the tail row, because magic lumps the whole tail diffusion
# onto a dummy tied to the tail in the simulated netlist
for x, strip in zip((pair_x - 1.13, pair_x + 4.84), tail_vss):
    gate, tie = dummy("nmos", x, pair_y, 2.0, 0.15, -1)
    wire(strip, tie, gate, tie, 0.26)
    wire(strip, tail_y + 1.0, strip, tie)

# loads, 2 um fingers in drain-sharing pairs ordered outn outp outp outn outn outp outp outn,
# with the diode fingers 4 and 11 (outp) and 7 and 8 (outn) on the common centroid
load_x = width / 2 - 6.39
strips, gates = row("pmos", load_x, load_y, 2.0, 16, 0.4)
diodes = {4: 5, 7: 7, 8: 9, 11: 11}
vbp_y = strap([x for i, x in enumerate(gates) if i not in diodes], 0.4, load_y, -1)
wire(0.0, vbp_y, width, vbp_y, 0.26)
for finger, drain in diodes.items():
    tie = strap([gates[finger]], 0.4, load_y + 2.0, +1, reach=strips[drain])
    wire(strips[drain], load_y + 1.0, strips[drain], tie)
for x in strips[0::2]:
    wire(x, load_y + 1.0, x, top_y + 0.5)
for i in range(1, 16, 2):
    via("Metal1", "Metal2", strips[i], load_y + (1.65 if i in (1, 7, 9, 15) else 0.35))
wire(strips[1], load_y + 1.65, column["outn"], load_y + 1.65, 0.2, "Metal2")
wire(strips[3], load_y + 0.35, column["outp"], load_y + 0.35, 0.2, "Metal2")
for x in (load_x - 1.38, load_x + 13.08):
    gate, tie = dummy("pmos", x, load_y, 2.0, 0.4, +1)
    wire(gate, tie, gate, top_y + 0.5, 0.26)

# coded diode fingers above the vdd rail, tops aligned
# a leg is a switch and then its finger, drawn from start along direction, with the switch's vdd strip
# nearest start (s vdd s for two fingers) and the finger's out strip farthest
code_top = top_y + 2.95
code_pad = code_top + 0.7
cut_y = {"cut2": code_pad, "cut3": code_pad + 0.45, "cut4": code_pad + 0.9}


def leg(cut, switch, finger, start, direction):
    placed = []
    for channel, length, count in (switch, finger + (1,)):
        pcell, activ, strips, gates = measured(channel, length, count)
        left = start if direction > 0 else start - activ.width()
        bottom = code_top - activ.height()
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(left, bottom)))
        strips, gates = [left + x for x in strips][::direction], [left + x for x in gates][::direction]
        placed.append((strips, gates, length, bottom))
        start += direction * (activ.width() + 0.21)
    (switch_strips, switch_gates, switch_length, switch_bottom), (finger_strips, finger_gates, finger_length, _) = placed

    # sources joined 0.2 um above the row, which clears both the supply strip ends and the gate pads
    double = len(switch_strips) == 3
    supplies = switch_strips[1:2] if double else switch_strips[:1]
    sources = [finger_strips[0], switch_strips[-1]] + switch_strips[:1] * double
    for x in supplies:
        wire(x, top_y + 0.5, x, switch_bottom)
    for x in sources:
        wire(x, code_top - 0.1, x, code_top + 0.28)
    wire(min(sources), code_top + 0.28, max(sources), code_top + 0.28)

    spot = switch_strips[1] if double else switch_gates[0]
    strap(switch_gates, switch_length, code_top, +1, [spot], offset=0.5)
    wire(spot, code_pad, spot, cut_y[cut])
    via("Metal1", "Metal2", spot, cut_y[cut])

    out = finger_strips[1]
    strap(finger_gates, finger_length, code_top, +1, offset=0.5, reach=out)
    wire(out, code_top - 0.1, out, code_pad)
    via("Metal1", "Metal2", out, code_top - 0.15)
    return out, start


# ring legs, outn on the left half mirrored by outp on the right, a dummy at each end
ring_legs = [("cut2", (0.7, 0.13, 1), (0.4, 0.2)), ("cut3", (1.4, 0.13, 1), (0.8, 0.2)),
             ("cut4", (2.8, 0.13, 2), (1.6, 0.2))]
for direction, landing in ((-1, load_y + 1.65), (+1, load_y + 0.35)):
    start = width / 2 + direction * 0.105
    outs = []
    for cut, switch, finger in ring_legs:
        out, start = leg(cut, switch, finger, start, direction)
        outs.append(out)
    left = start if direction > 0 else start - 1.08
    dummy("pmos", left, code_top - 1.2, 1.2, 0.4, +1)
    outer = left + (0.93 if direction > 0 else 0.15)
    wire(outer, top_y + 0.5, outer, code_top - 1.2)

    # both drops reach the lower load track so that each output carries the same metal3
    drop = width / 2 + direction * 4.5
    wire(min(outs), code_top - 0.15, max(outs), code_top - 0.15, 0.2, "Metal2")
    via("Metal2", "Metal3", drop, code_top - 0.15)
    wire(drop, code_top - 0.15, drop, load_y + 0.35, 0.2, "Metal3")
    via("Metal2", "Metal3", drop, landing)
for y in cut_y.values():
    wire(0.0, y, width, y, 0.2, "Metal2")
rect("NWell", 0.0, load_y - 1.2, width, code_top + 0.4)

# columns to the ring centre, where the top cell joins the stages
for name, ends in (("outp", (pair_y + 0.25, load_y + 0.35)), ("outn", (pair_y + 1.65, load_y + 1.65))):
    for y in ends:
        via("Metal2", "Metal3", column[name], y)
    wire(column[name], pin_y, column[name], max(ends), 0.2, "Metal3")

# replica, a quarter of a stage on the same rows
replica = layout.create_cell("replica_bias")
cell = replica

# tails, coarse c f c with the fine finger held off
strips, gates = row("nmos", 2.6, tail_y, 2.0, 3, 1.0)
strap([gates[0], gates[2]], 1.0, tail_y, -1)
for x in (gates[0], gates[2]):
    via("Metal1", "Metal2", x, vbn_y)
wire(0.0, vbn_y, gates[2], vbn_y, 0.2, "Metal2")
tie = strap([gates[1]], 1.0, tail_y + 2.0, +1, reach=strips[2])
wire(strips[2], 0.5, strips[2], tie)
wire(strips[0], 0.5, strips[0], tail_y + 1.0)
for x in (strips[1], strips[3]):
    wire(x, tail_y + 1.0, x, tail_bus)
wire(strips[1], tail_bus, strips[3], tail_bus, 0.26)

# pair, xmr on with its gate at vdd and xmo off with its gate at vss
# placed 0.5 um below the ring's pair to keep the upper gate bar clear of the load bar
rep_y = pair_y - 0.5
strips, gates = row("nmos", 4.31, rep_y, 2.0, 2, 0.15)
rep_x, off_x = strips[0], strips[2]
on = strap([gates[0]], 0.15, rep_y + 2.0, +1, [strips[1]])
via("Metal1", "Metal3", strips[1], on)
wire(strips[1], on, strips[1], top_y + 0.5, 0.2, "Metal3")
via("Metal1", "Metal3", strips[1], top_y + 0.5)
off = strap([gates[1]], 0.15, rep_y, -1, [off_x])
via("Metal1", "Metal3", off_x, off)
wire(off_x, 0.5, off_x, off, 0.2, "Metal3")
via("Metal1", "Metal3", off_x, 0.5)
wire(strips[1], tail_bus, strips[1], rep_y + 0.5)
for x in (rep_x, off_x):
    via("Metal1", "Metal3", x, rep_y + 1.0)
    wire(x, rep_y + 1.0, x, load_y + 0.5, 0.2, "Metal3")
    via("Metal2", "Metal3", x, load_y + 0.5)

# quarter-scale loads, 1 um fingers as rep rep off off pairs, with the diodes on fingers 2 and 5
strips, gates = row("pmos", 1.7, load_y, 1.0, 8, 0.4)
diodes = {2: 3, 5: 5}
strap([x for i, x in enumerate(gates) if i not in diodes], 0.4, load_y, -1)
for finger, drain in diodes.items():
    tie = strap([gates[finger]], 0.4, load_y + 1.0, +1, reach=strips[drain])
    wire(strips[drain], load_y + 0.5, strips[drain], tie)
for x in strips[0::2]:
    wire(x, load_y + 0.5, x, top_y + 0.5)
for i in (1, 3, 5, 7):
    via("Metal1", "Metal2", strips[i], load_y + 0.5)
wire(strips[1], load_y + 0.5, rep_x, load_y + 0.5, 0.2, "Metal2")
wire(off_x, load_y + 0.5, strips[7], load_y + 0.5, 0.2, "Metal2")
for x in (0.32, 8.54):
    gate, tie = dummy("pmos", x, load_y, 1.0, 0.4, +1)
    wire(gate, tie, gate, top_y + 0.5, 0.26)

# quarter-scale legs above the rail, placed from the right as the ring's are from the centre
replica_legs = [("cut4", (0.7, 0.13, 1), (0.4, 0.2)), ("cut3", (0.35, 0.13, 1), (0.2, 0.2)),
                ("cut2", (0.18, 0.13, 1), (0.15, 0.3))]
start = 7.76
outs = []
for cut, switch, finger in replica_legs:
    out, start = leg(cut, switch, finger, start, -1)
    outs.append(out)
wire(min(outs), code_top - 0.15, max(outs), code_top - 0.15, 0.2, "Metal2")
via("Metal2", "Metal3", 3.0, code_top - 0.15)
wire(3.0, code_top - 0.15, 3.0, load_y + 0.5, 0.2, "Metal3")
via("Metal2", "Metal3", 3.0, load_y + 0.5)
for y in cut_y.values():
    wire(0.0, y, 8.0, y, 0.2, "Metal2")

# preset device xpre, vbp to vbr while en is low
strips, gates = row("pmos", 10.32, load_y, 1.0, 1, 0.5)
enable_y = strap(gates, 0.5, load_y + 1.0, +1)
preset_source, preset_gate = strips[1], gates[0]
wire(strips[0], vbp_y, strips[0], load_y + 0.5)
wire(0.0, vbp_y, strips[0], vbp_y, 0.26)

# error amplifier, drawn upright with its vss rail at local 0 to 1 and placed mirrored below the replica
amp = layout.create_cell("error_amp")
cell = amp
center, gap = 5.5, 1.98
amp_tail, amp_pair, amp_mirror = 2.2, 5.6, 10.0

# tail, two 1 um fingers with vss in the middle
strips, gates = row("nmos", center - 1.53, amp_tail, 1.0, 2, 1.0)
vbc_y = strap(gates, 1.0, amp_tail + 1.0, +1)
wire(gates[0], vbc_y, gates[1], vbc_y, 0.26)
via("Metal1", "Metal2", center, vbc_y)
wire(0.0, vbc_y, center, vbc_y, 0.2, "Metal2")
wire(strips[1], 0.5, strips[1], amp_tail)
for x in (strips[0], strips[2]):
    via("Metal1", "Metal2", x, amp_tail + 0.5)
wire(strips[0], amp_tail + 0.5, strips[2], amp_tail + 0.5, 0.2, "Metal2")
for x in (center - 1.53 - gap, center + 1.53 + 0.3):
    gate, tie = dummy("nmos", x, amp_tail, 1.0, 1.0, -1)
    wire(gate, 0.5, gate, tie, 0.26)

# pair, a b b a with the source on strips 1 and 3, a takes rep and b takes vsw
pair, gates = row("nmos", center - 2.91, amp_pair, 2.0, 4, 1.0)
minus = strap(gates[1:3], 1.0, amp_pair, -1)
wire(gates[1], minus, gates[2], minus, 0.26)
via("Metal1", "Metal2", center, minus)
wire(center, minus, 11.0, minus, 0.2, "Metal2")
plus = strap([gates[0], gates[3]], 1.0, amp_pair + 2.0, +1)
for x in (gates[0], gates[3]):
    via("Metal1", "Metal2", x, plus)
wire(gates[0], plus, gates[3], plus, 0.2, "Metal2")
for x in (pair[1], pair[3]):
    wire(x, amp_tail + 0.5, x, amp_pair + 1.0)
for x in (center - 2.91 - gap, center + 2.91 + 0.3):
    gate, tie = dummy("nmos", x, amp_pair, 2.0, 1.0, -1)
    wire(gate, 0.5, gate, tie, 0.26)

# mirror, a b b a with the sources on vdd and the gates tied to the drains of a
strips, gates = row("pmos", center - 2.91, amp_mirror, 1.0, 4, 1.0)
diode = strap(gates, 1.0, amp_mirror, -1, [gates[0], gates[3]])
wire(strips[0], diode, gates[0], diode, 0.26)
wire(gates[3], diode, strips[4], diode, 0.26)
for x in (pair[0], pair[2], pair[4]):
    wire(x, amp_pair + 1.0, x, amp_mirror + 0.5)
for x in (strips[1], strips[3]):
    wire(x, amp_mirror + 0.5, x, top_y + 0.5)
for x in (center - 2.91 - gap, center + 2.91 + 0.3):
    gate, tie = dummy("pmos", x, amp_mirror, 1.0, 1.0, +1)
    wire(gate, tie, gate, top_y + 0.5, 0.26)
rect("NWell", 0.0, amp_mirror - 0.8, 11.0, top_y + 1.24)

# output, left to the vbp bus and right to the zero resistor
out_y = amp_pair + 1.0
via("Metal1", "Metal2", pair[2], out_y)
wire(-0.9, out_y, 12.0, out_y, 0.2, "Metal2")

# core with the ring centre at the origin, stage 1 top left, 2 top right, 3 bottom right, 4 bottom left
# a local height y of the upper cells lies at y - 0.5, of the mirrored lower ones at 0.5 - y
top = layout.create_cell("vco_core")
cell = top
side = 20.5
for trans in (db.DTrans(-width, -0.5), db.DTrans(db.DTrans.M90, width, -0.5),
              db.DTrans(db.DTrans.R180, width, 0.5), db.DTrans(db.DTrans.M0, -width, 0.5)):
    top.insert(db.DCellInstArray(stage.cell_index(), trans))
top.insert(db.DCellInstArray(replica.cell_index(), db.DTrans(side, -0.5)))
top.insert(db.DCellInstArray(amp.cell_index(), db.DTrans(db.DTrans.M0, side, 0.5)))

# rails
place("ptap1", {"w": "49.5u", "l": "1u"}, -18.0, -0.5)
rect("Metal1", -18.0, -0.5, 31.5, 0.5)
for y in (top_y - 0.5, -0.5 - top_y):
    place("ntap1", {"w": "52.5u", "l": "1u"}, -18.0, y)
    rect("Metal1", -18.0, y, 35.0, y + 1.0)
rect("NWell", width, load_y - 1.7, 32.5, code_top - 0.1)

# ring links, vertical on metal3 and horizontal on metal4
# each runs 5.4 um from pin to pin, and both wires of the inverting link into stage 1 run 6.0 um
links = [(-0.6, 2.4, 0.6, 1.2, 2.4), (-2.4, 2.4, 1.8, 1.8, 2.4),
         (0.6, 2.4, 0.0, 1.2, -2.4), (2.4, 2.4, 0.0, 1.8, -2.4),
         (0.6, -2.4, -0.6, -1.2, -2.4), (2.4, -2.4, -1.8, -1.8, -2.4),
         (-0.6, -2.4, 0.0, -1.8, 2.4), (-2.4, -2.4, 1.2, -1.2, 2.4)]
for x1, y1, corner, x2, y2 in links:
    wire(x1, y1, x1, corner, 0.2, "Metal3")
    wire(x1, corner, x2, corner, 0.2, "Metal4")
    wire(x2, corner, x2, y2, 0.2, "Metal3")
    for x in (x1, x2):
        via("Metal3", "Metal4", x, corner)

# hold device xhold on a1p, beside the pair of stage 1 and under its outp track
strips, gates = row("nmos", -5.3, pair_y - 0.5, 2.0, 1, 1.0)
hold_y = strap(gates, 1.0, pair_y - 0.5, -1)
hold_gate = gates[0]
via("Metal1", "Metal2", strips[0], pair_y - 0.25)
via("Metal1", "Metal3", strips[1], pair_y + 0.6)
wire(strips[1], 0.0, strips[1], pair_y + 0.6, 0.2, "Metal3")
via("Metal1", "Metal3", strips[1], 0.0)

# bias buses between the ring and the replica
buses = {"vbn": (18.4, vbn_y - 0.5), "vbf": (19.0, vbf_y - 0.5), "vbp": (19.6, vbp_y - 0.5)}
for name, (x, y) in buses.items():
    lower = "Metal1" if name == "vbp" else "Metal2"
    wire(x, -y, x, y, 0.2, "Metal3")
    for end in (y, -y):
        wire(width, end, x, end, 0.26 if name == "vbp" else 0.2, lower)
        via(lower, "Metal3", x, end)
wire(width, buses["vbn"][1], side, buses["vbn"][1], 0.2, "Metal2")
wire(width, buses["vbp"][1], side, buses["vbp"][1], 0.26)
via("Metal2", "Metal3", buses["vbp"][0], 0.5 - out_y)

# cut lines from the upper stages into the replica, and down to the lower stages on metal4
for (cut, y), x in zip(cut_y.items(), (18.6, 19.25, 19.9)):
    wire(width, y - 0.5, side, y - 0.5, 0.2, "Metal2")
    wire(width, 0.5 - y, x, 0.5 - y, 0.2, "Metal2")
    for end in (y - 0.5, 0.5 - y):
        via("Metal2", "Metal4", x, end)
    wire(x, 0.5 - y, x, y - 0.5, 0.2, "Metal4")
    label("Metal4", cut, x, 0.0)

# replica node down to the amplifier's a gates
wire(side + rep_x, pair_y, side + rep_x, 0.5 - plus, 0.2, "Metal3")
via("Metal2", "Metal3", side + rep_x, 0.5 - plus)

# compensation capacitor with its bottom plate on vdd, and the zero resistor from out to its top plate
# the lower contact of the resistor, 0.28 um below its body, sits on the out line
place("cmim", {"w": "30u", "l": "30u"}, 36.0, -15.0)
for y in (top_y, -top_y):
    via("Metal1", "Metal5", 34.6, y, 2, 2)
    wire(34.6, y, 35.4, y, 0.62, "Metal5")
resistor_y = 0.78 - out_y
place("rppd", {"w": "0.5u", "l": "7u", "b": 0}, 32.25, resistor_y)
via("Metal1", "Metal2", 32.5, 0.5 - out_y)
cz_y = resistor_y + 7.28
wire(32.5, cz_y, 33.5, cz_y, 0.3)
via("Metal1", "TopMetal1", 33.5, cz_y, 2, 2)
wire(33.5, cz_y, 37.0, cz_y, 1.64, "TopMetal1")

# ports
label("Metal1", "vdd", 0.0, top_y)
label("Metal1", "vss", -10.0, 0.0)
label("Metal3", "vbn", buses["vbn"][0], 0.0)
label("Metal3", "vbf", buses["vbf"][0], 2.0)
label("Metal2", "vbc", side + 0.1, 0.5 - vbc_y)
label("Metal2", "vsw", side + 10.9, 0.5 - minus)
label("Metal1", "vbh", hold_gate, hold_y)
label("Metal1", "vbr", side + preset_source, load_y)
label("Metal1", "en", side + preset_gate, enable_y - 0.5)
label("Metal4", "outp", -1.2, 0.0)
label("Metal4", "outn", -1.8, 1.2)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/vco_core.gds")
