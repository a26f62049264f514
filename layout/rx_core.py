# Receiver core layout

import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "rx_core.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "rpm": (86, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# set the finger pitch, rows and tracks
PITCH = 1.28
N_ROW = (0.0, 1.0)
P_ROW = (3.0, 5.5)
GATE_BAR = (1.2, 1.53)
VSS_TAP = (-1.15, -0.74)
VDD_TAP = (6.25, 6.66)
VSS_RAIL = (-1.25, -0.64)
VDD_RAIL = (6.15, 6.76)
TRACKS = {0: 1.9, 1: 2.45, "top": 5.75}
STRAP = 0.3
RES_Y = -2.555
RING_GAP = 0.45

# Five dummy gates at each row end keep every matched gate at least 3 um from the diffusion edge,
# because the kit's length-of-diffusion stress (SA and SB) moves the threshold inside that and
# Magic's extraction writes neither distance.
DUMMIES = 5
HALF_PITCH = PITCH / 2
ROW_END = 0.145 + DUMMIES * HALF_PITCH
MIN_EDGE_DISTANCE = 3.0

cell = gdstk.Cell("rx_core")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             *LAYERS[layer]))


def column(layer, x, y0, y1, size=0.17, pitch=0.34):
    count = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start = (y0 + y1 - size - (count - 1) * pitch) / 2
    for index in range(count):
        y = start + index * pitch
        box(layer, x - size / 2, y, x + size / 2, y + size)


def row(layer, x0, x1, y, size=0.17, pitch=0.34):
    count = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    start = (x0 + x1 - size - (count - 1) * pitch) / 2
    for index in range(count):
        x = start + index * pitch
        box(layer, x, y - size / 2, x + size, y + size / 2)


def via(x, y):
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def strap(x0, x1, track):
    y = TRACKS[track]
    box("met2", x0, y - STRAP / 2, x1, y + STRAP / 2)


def label(text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def finger(xc, gate_track, drain_track):
    """One rx_inv, two gates each side of a shared drain, n below and p above.

    Returns the x spans of its n and p gates.
    """
    # join the gates with a contacted bar
    gates = {"n": [], "p": []}
    for side in (-1, 1):
        n_gate = sorted((xc + side * 0.145, xc + side * 0.295))
        p_gate = sorted((xc + side * 0.145, xc + side * 0.495))
        box("poly", n_gate[0], N_ROW[0] - 0.13, n_gate[1], GATE_BAR[0])
        box("poly", p_gate[0], GATE_BAR[1], p_gate[1], P_ROW[1] + 0.13)
        gates["n"].append(tuple(n_gate))
        gates["p"].append(tuple(p_gate))
    box("poly", xc - 0.495, GATE_BAR[0], xc + 0.495, GATE_BAR[1])
    box("licon", xc - 0.085, 1.28, xc + 0.085, 1.45)
    box("li", xc - 0.165, 1.28, xc + 0.57, 1.45)
    box("mcon", xc + 0.40, 1.28, xc + 0.57, 1.45)

    # run the gate stub up to its input strap
    y = TRACKS[gate_track]
    box("met1", xc + 0.355, 1.22, xc + 0.615, y + 0.16)
    via(xc + 0.485, y)

    # tie the n and p drains on met1
    column("licon", xc, N_ROW[0] + 0.04, N_ROW[1] - 0.04)
    column("licon", xc, P_ROW[0] + 0.145, P_ROW[1] - 0.145)
    box("li", xc - 0.085, N_ROW[0] - 0.005, xc + 0.085, N_ROW[1] + 0.005)
    box("li", xc - 0.085, P_ROW[0] + 0.065, xc + 0.085, P_ROW[1] - 0.065)
    column("mcon", xc, 0.2, 0.9, pitch=0.36)
    column("mcon", xc, P_ROW[0] + 0.1, P_ROW[1] - 0.1, pitch=0.36)
    top = TRACKS["top"] + 0.16 if drain_track == "top" else P_ROW[1] - 0.04
    box("met1", xc - 0.13, 0.14, xc + 0.13, top)
    via(xc, TRACKS[drain_track])
    return gates


def source(x):
    # tie the source down to vss and up to vdd in li
    column("licon", x, N_ROW[0] + 0.04, N_ROW[1] - 0.04)
    column("licon", x, P_ROW[0] + 0.145, P_ROW[1] - 0.145)
    box("li", x - 0.085, VSS_TAP[0], x + 0.085, N_ROW[1] + 0.005)
    box("li", x - 0.085, P_ROW[0] + 0.065, x + 0.085, VDD_TAP[1])


def dummies(edge, outward):
    # tie every dummy's gate and both its sides to the rails
    for index in range(DUMMIES):
        base = edge + outward * index * HALF_PITCH
        n_gate = base + outward * 0.42
        p_gate = base + outward * 0.32
        box("poly", n_gate - 0.075, -0.44, n_gate + 0.075, N_ROW[1] + 0.13)
        box("poly", n_gate - 0.135, -0.44, n_gate + 0.135, -0.11)
        box("licon", n_gate - 0.085, -0.36, n_gate + 0.085, -0.19)
        box("poly", p_gate - 0.175, P_ROW[0] - 0.13, p_gate + 0.175, 5.99)
        box("licon", p_gate - 0.085, 5.74, p_gate + 0.085, 5.91)
        source(base + outward * HALF_PITCH)

    # cover the gate contacts with one npc strip each, and join the ties in li
    first = edge + outward * 0.42
    last = edge + outward * ((DUMMIES - 1) * HALF_PITCH + 0.42)
    box("npc", first - outward * 0.185, -0.46, last + outward * 0.185, -0.09)
    first = edge + outward * 0.32
    last = edge + outward * ((DUMMIES - 1) * HALF_PITCH + 0.32)
    box("npc", first - outward * 0.185, 5.64, last + outward * 0.185, 6.01)
    inner = edge - outward * 0.085
    outer = edge + outward * (DUMMIES * HALF_PITCH + 0.085)
    box("li", inner, VSS_TAP[0], outer, -0.11)
    box("li", inner, P_ROW[1] - 0.065, outer, VDD_TAP[1])


def tap_row(kind, x0, x1, y0, y1):
    box("tap", x0, y0, x1, y1)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    row("licon", x0 + 0.12, x1 - 0.12, (y0 + y1) / 2)
    box("li", x0, y0, x1, y1)


def device_row(start, stages):
    """Draw one row of fingers with dummies at both ends.

    Returns the diffusion's ends and the smallest distance from a finger's gate to them.
    """
    count = len(stages)
    end = start + count * PITCH
    left, right = start - ROW_END, end + ROW_END
    box("diff", left, N_ROW[0], right, N_ROW[1])
    box("diff", left, P_ROW[0], right, P_ROW[1])
    box("nsdm", left - 0.125, N_ROW[0] - 0.125, right + 0.125, N_ROW[1] + 0.125)
    box("psdm", left - 0.125, P_ROW[0] - 0.125, right + 0.125, P_ROW[1] + 0.125)
    box("lvtn", left - 0.18, N_ROW[0] - 0.18, right + 0.18, P_ROW[1] + 0.18)
    box("nwell", left - 0.18, P_ROW[0] - 0.18, right + 0.18, VDD_TAP[1] + 0.18)
    box("npc", start + 0.1, GATE_BAR[0] - 0.02, end - 0.1, GATE_BAR[1] + 0.02)

    distances = []
    for index, (gate_track, drain_track) in enumerate(stages):
        gates = finger(start + (index + 0.5) * PITCH, gate_track, drain_track)
        for x0, x1 in gates["n"] + gates["p"]:
            distances.append(min(x0 - left, right - x1))
    for index in range(count + 1):
        source(start + index * PITCH)
    dummies(start, -1)
    dummies(end, 1)

    # add the rail taps
    tap_row("p", left, right, *VSS_TAP)
    tap_row("n", left, right, *VDD_TAP)
    return left, right, min(distances)


def resistor(x0, length):
    # Draw the body 0.16 um shorter than the schematic length, because Magic's extraction of
    # res_high_po adds 0.16 um for the heads.
    width, head = 1.41, 2.16
    body = length - 0.16
    x1 = x0 + 2 * head + body
    y0, y1 = RES_Y - width / 2, RES_Y + width / 2
    box("poly", x0, y0, x1, y1)
    box("polyres", x0 + head - 0.08, y0, x1 - head + 0.08, y1)
    box("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    centres = []
    for start in (x0, x1 - head):
        for offset in (-0.355, 0.355):
            box("licon", start + 0.08, RES_Y + offset - 0.095, start + 2.08, RES_Y + offset + 0.095)
        box("li", start, y0, start + head, y1)
        for offset in (-0.54, -0.18, 0.18, 0.54):
            row("mcon", start + 0.08, start + 2.08, RES_Y + offset, pitch=0.36)
        box("met1", start, RES_Y - 0.655, start + head, RES_Y + 0.655)
        centres.append(start + head / 2)
    return centres, x1


def riser(x):
    # climb from a resistor head on met1 to the strap tracks on met2
    box("met2", x - 0.15, RES_Y - 0.5, x + 0.15, TRACKS[0] + STRAP / 2)
    via(x, RES_Y - 0.3)
    via(x, RES_Y + 0.3)


def ring(x0, y0, x1, y1, width=0.41):
    for rect in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        box("tap", *rect)
        box("li", *rect)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    box("psdm", x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    box("psdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    box("psdm", x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    row("licon", x0 + 0.12, x1 - 0.12, y0 + width / 2, pitch=0.5)
    row("licon", x0 + 0.12, x1 - 0.12, y1 - width / 2, pitch=0.5)
    column("licon", x0 + width / 2, y0 + width + 0.2, y1 - width - 0.2, pitch=0.5)
    column("licon", x1 - width / 2, y0 + width + 0.2, y1 - width - 0.2, pitch=0.5)


def main():
    # interleave TIA and LA1, with LA1 fourth and ninth
    # LA1 drives the top track above the p row, away from the rx_in strap, because la_mid
    # coupled back to rx_in is positive feedback through two inverting stages.
    print("drawing the input row, TIA and LA1 with Rf and the guard ring")
    tia, la1 = (1, 0), (0, "top")
    input_stages = [la1 if index in (3, 8) else tia for index in range(12)]
    start1 = 0.0
    left1, right1, edge1 = device_row(start1, input_stages)

    # lay Rf under the input row
    (rf_fb, rf_out), rf_end = resistor(start1 - 1.385, 14.0)
    rf_riser = rf_out + 0.6
    riser(rf_riser)

    # ring the input row and Rf with a grounded guard
    ring_left = left1 - 0.8 - RING_GAP - 0.41
    ring_right = max(right1 + 0.18, rf_end + 0.2) + RING_GAP + 0.41
    ring_bottom = RES_Y - 0.705 - 0.2 - RING_GAP - 0.41
    ring_top = VDD_TAP[1] + 0.18 + RING_GAP + 0.41
    ring(ring_left, ring_bottom, ring_right, ring_top)
    box("li", ring_left, VSS_TAP[0], ring_right, VSS_TAP[1])

    # place LA2, then LA3 around the replica
    print("drawing the output row, LA2, LA3 and the replica with Rf2")
    la2, la3, rep = (1, 0), (0, "top"), (1, 1)
    output_stages = [la2] * 4 + [la3] * 4 + [rep] + [la3] * 4
    start2 = ring_right + RING_GAP + 0.18 + ROW_END + 0.15
    end2 = start2 + len(output_stages) * PITCH
    left2, right2, edge2 = device_row(start2, output_stages)

    # lay Rf2 under the output row
    (rf2_out, rf2_fb), _ = resistor(start2 - 0.885, 8.4)
    rf2_riser = rf2_out - 0.6
    riser(rf2_riser)

    # run the rails across both rows
    for y0, y1 in (VSS_RAIL, VDD_RAIL):
        box("met1", ring_left, y0, right2 + 0.2, y1)
    for tap in (VSS_TAP, VDD_TAP):
        for left, right in ((left1, right1), (left2, right2)):
            row("mcon", left, right, sum(tap) / 2, pitch=0.5)

    # draw the straps
    def centre(start, index):
        return start + (index + 0.5) * PITCH

    strap(centre(start1, 0) - 0.2, rf_riser + 0.15, 0)
    strap(start1 - 0.585, centre(start1, 11) + 0.7, 1)
    # Take la_mid out of the guard ring on met2 over its tap, the only signal that leaves the
    # ring, and drop it to track 1 before the rx_out strap starts on the top track.
    jog = ring_right + 0.3
    strap(centre(start1, 3) - 0.2, jog + 0.15, "top")
    box("met2", jog - 0.15, TRACKS[1] - STRAP / 2, jog + 0.15, TRACKS["top"] + STRAP / 2)
    strap(jog - 0.15, centre(start2, 3) + 0.7, 1)
    strap(rf2_riser - 0.15, centre(start2, 12) + 0.7, 0)
    strap(centre(start2, 4) - 0.2, end2 + 0.585, "top")
    strap(centre(start2, 8) - 0.2, end2 + 0.585, 1)

    # label the ports
    label("rx_in", "met2", start1 - 0.385, TRACKS[1])
    label("tia_fb", "met1", rf_fb, RES_Y)
    label("tia_out", "met2", centre(start1, 0), TRACKS[0])
    label("la_mid", "met2", jog, TRACKS["top"])
    label("la_fb", "met1", rf2_fb, RES_Y)
    label("rx_out", "met2", end2 + 0.385, TRACKS["top"])
    label("vref", "met2", end2 + 0.385, TRACKS[1])
    label("vdd", "met1", ring_left + 0.5, sum(VDD_RAIL) / 2)
    label("vss", "met1", ring_left + 0.5, sum(VSS_RAIL) / 2)

    # check the matched gates against the diffusion edges before writing
    edge = min(edge1, edge2)
    print(f"smallest distance from a matched gate to its diffusion edge: {edge:.2f} um")
    if edge < MIN_EDGE_DISTANCE - 1e-9:
        print(f"error: a matched gate is under {MIN_EDGE_DISTANCE} um from its diffusion edge",
              file=sys.stderr)
        return 1

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"rx_core: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
