import sys
from pathlib import Path

import gdstk

from layout import devices
from layout.draw import Box, Canvas
from layout.route import Router, RoutingError
from rules.table import rule
from template.template import TEMPLATE

TRACK_PITCH = 0.42    # the kit's Metal3 pitch
NPN_PITCH = 6.3       # substrate rings of neighbours touch
NPN_Y = 6.93          # ring clears the VBIAS track and the gate bars below
ACTIV_Y = 1.03        # nMOS Activ bottom, so that the gate bar centres on VBIAS
PMOS_Y = 11.6         # pMOS Activ bottom; its NWell clears the npn13G2 rings below and holds the ntap above
NTAP_Y = (14.15, 14.5)
ISLAND_TOP = 13.55    # an NWell on another net than VCC stays 1.8 um (NW.b1) from the next row's VCC NWell
ROW_Y = {1: 11.2, 2: 12.55, 3: 2.3, 4: 0.95, 5: 4.95, 6: 6.3, 7: 7.65, 8: 9.0}
# rppd body bottoms; rows 1 and 2 under VCC, 3 and 4 over VEE, 5 to 8 only where no npn13G2 stands
PIN_SPAN = (4.1, 10.3)
MIN_COLUMN = 0.75     # Metal2 minimum area over a 0.2 um wire
ARM = 1.45            # emitter and base columns beside each npn13G2
BRIDGE = 1.0          # pad to pad between rppd segments of one chain
VBIAS_LABEL_X = 1.0


class Tap:
    def __init__(self, x, y, level):
        self.x, self.y, self.level = x, y, level


class CmlCell:
    """A cell on the CML template: rails, bias and VDD tracks, boundary, and the drawing helpers of one row."""

    def __init__(self, name, sites):
        self.name = name
        self.width = round(sites * TEMPLATE.site_um, 3)
        self.height = TEMPLATE.height_um
        self.canvas = Canvas(name)
        self.router = Router(self.canvas)
        self.device = None
        self.devices = {}
        self.ring_strip_x = None
        self.islands = {}
        self.frame()

    # TEMPLATE

    def frame(self):
        half = TEMPLATE.rail_width_um / 2
        canvas, width = self.canvas, self.width
        canvas.rect("prBoundary", Box(0, 0, width, self.height), "boundary")
        vee = Box(0, -half, width, half)
        vcc = Box(0, self.height - half, width, self.height + half)
        canvas.pin("Metal1", "VEE", vee)
        canvas.pin("Metal1", "VCC", vcc)
        self.router.keep(1, "VEE", vee)
        self.router.keep(1, "VCC", vcc)
        track = TEMPLATE.track_width_um / 2
        bias = Box(0, TEMPLATE.vbias_y_um - track, width, TEMPLATE.vbias_y_um + track)
        # label at the left end, clear of every source, so that lvs sees a cut track as a split net
        canvas.pin("Metal3", "VBIAS", bias, label_x=VBIAS_LABEL_X)
        self.router.keep(3, "VBIAS", bias)
        vdd = Box(0, TEMPLATE.vdd_y_um - track, width, TEMPLATE.vdd_y_um + track)
        canvas.rect("Metal3", vdd)
        self.router.keep(3, "VDD", vdd)

    @staticmethod
    def track_y(index):
        return round(index * TRACK_PITCH, 3)

    # DEVICES

    def npn(self, index, name, collector, base, emitter, count=1, x=None):
        """npn13G2 at its slot on the row, centred on the slot's Nx = 1 position, or with its first emitter at x."""
        for needed in {1, count}:
            if needed not in self.devices:
                self.devices[needed] = devices.Npn(needed)
        self.device = self.devices[1]
        left = TEMPLATE.psd_inset_um - self.device.outline.x0
        x = left + index * NPN_PITCH if x is None else x
        placed = devices.place_npn(self.canvas, self.devices[count], x, NPN_Y)
        placed.name = name
        placed.nets = {"C": collector, "B": base, "E": emitter}
        ring = placed.ring
        bar = Box(ring.x0, ring.y0, ring.x1, ring.y0 + self.device.ring_bar)
        self.canvas.contacts(Box(bar.x0 + 0.3, bar.y0 + rule("Cnt_c"), bar.x1 - 0.3, bar.y1 - rule("Cnt_c")))
        self.canvas.rect("Metal1", bar)
        self.router.keep(1, "VEE", bar)
        low, high = self.ring_strip_x or (bar.x0, bar.x1)
        self.ring_strip_x = (min(low, bar.x0), max(high, bar.x1))
        self.router.keep(2, emitter, placed.emitter)
        return placed

    def mos(self, name, drain_net, finger, length, fingers, x):
        mos = devices.nmos(self.canvas, x, ACTIV_Y, finger, length, fingers)
        canvas, router = self.canvas, self.router
        half = TEMPLATE.rail_width_um / 2

        # sources to VEE, the outer ones also to the ring strip above
        ring_x0, ring_x1 = self.ring_strip_x[0] + 0.3, self.ring_strip_x[1] - 0.3
        for index, strip in enumerate(mos.sources):
            outer = index in (0, len(mos.sources) - 1) and ring_x0 <= strip.x0 and strip.x1 <= ring_x1
            box = Box(strip.x0, half - 0.1, strip.x1, self.ring_strip_y() + 0.1 if outer else strip.y1)
            router.add(1, "VEE", box)

        self.join_drains(mos, drain_net, ACTIV_Y + finger / 2)

        # gates to VBIAS through stacked vias
        gate = mos.gate_bar
        places = [gate_finger.cx for gate_finger in mos.gates[::2]]
        inset = 0.42
        if not any(gate.x0 + inset + 0.15 <= x <= gate.x1 - inset - 0.15 for x in places):
            inset = 0.2   # a short bar of two narrow fingers: the metal reaches the first gate's centre
        metal = self.contact_gate(mos, "VBIAS", inset)
        mos.gate_vias = []
        for x in places:
            if metal.x0 + 0.15 <= x <= metal.x1 - 0.15:
                canvas.via(1, x, gate.cy)
                canvas.via(2, x, gate.cy)
                stack = Box(x - 0.145, gate.cy - 0.25, x + 0.145, gate.cy + 0.25)
                router.add(2, "VBIAS", stack)
                mos.gate_vias.append(x)
        if not mos.gate_vias:
            raise RoutingError(f"{name}: no gate via fits on its gate bar")
        mos.name = name
        return mos

    def join_drains(self, mos, net, y, strips=None, extra=()):
        """Drains, or the given strips and extra Metal1 places, joined on a Metal2 bar through a Via1 each."""
        strips = mos.drains if strips is None else strips
        places = [strip.cx for strip in strips] + list(extra)
        for strip in strips:
            self.router.keep(1, net, strip)
        for place in places:
            self.canvas.via(1, place, y)
        pad = 0.145
        mos.drain_bar = self.router.add(2, net, Box(min(places) - pad, y - pad, max(places) + pad, y + pad))
        mos.drain_y, mos.drain_net = y, net

    def contact_gate(self, mos, net, inset):
        """Metal1 along the gate bar, contacted, with inset left free at both ends."""
        gate = mos.gate_bar
        metal = Box(gate.x0 + inset, gate.cy - 0.13, gate.x1 - inset, gate.cy + 0.13)
        self.canvas.cuts("Cont", Box(metal.x0 + 0.05, gate.cy - 0.08, metal.x1 - 0.05, gate.cy + 0.08),
                         rule("Cnt_a"), rule("Cnt_b"))
        self.router.add(1, net, metal)
        mos.gate_metal = metal
        return metal

    def pmos(self, name, drain_net, gate_net, finger, length, fingers, x, well="VCC"):
        """sg13_lv_pmos in the band under VCC with its sources on the well's net.

        A drain on the well's net makes it a capacitor. On an island other than VCC only a capacitor stands, and its
        strips join the island's ntap on one Metal2 bar, which is the net's tap.
        """
        mos = devices.pmos(self.canvas, x, PMOS_Y, finger, length, fingers)
        if well == "VCC":
            tied = mos.strips if drain_net == "VCC" else mos.sources
            for strip in tied:
                self.router.add(1, "VCC", Box(strip.x0, strip.y0, strip.x1, self.height))
        elif drain_net != well:
            raise RoutingError(f"{name}: a pMOS on the {well} island must be a capacitor")
        if well != "VCC":
            self.join_drains(mos, well, PMOS_Y + finger / 2, mos.strips, [self.islands[well].cx])
        elif drain_net != "VCC":
            self.join_drains(mos, drain_net, PMOS_Y + finger / 2)
        mos.drain_net, mos.gate_net, mos.name = drain_net, gate_net, name
        self.contact_gate(mos, gate_net, 0.1)
        return mos

    def nwell(self, x0, x1, net="VCC"):
        """NWell over the pMOS band, with an ntap along its top, on the VCC rail or on the well's own net."""
        if net == "VCC":
            activ = Box(x0 + 0.4, NTAP_Y[0], x1 - 0.4, NTAP_Y[1])
            devices.ntap(self.canvas, activ)
            self.router.add(1, "VCC", Box(activ.x0, activ.y0, activ.x1, self.height))
        else:
            # an island under the band, its ntap upright at the right-hand end
            width = rule("Cnt_a") + 2 * rule("Cnt_c") + 0.06
            activ = Box(x1 - rule("NW_e") - width, PMOS_Y, x1 - rule("NW_e"), ISLAND_TOP - rule("NW_e"))
            devices.ntap(self.canvas, activ)
            self.router.keep(1, net, activ)
            self.islands[net] = activ
            self.canvas.rect("NWell", Box(x0, PMOS_Y - rule("NW_c"), x1, ISLAND_TOP))
            return
        self.canvas.rect("NWell", Box(x0, PMOS_Y - rule("NW_c"), x1, self.height - TEMPLATE.nwell_inset_um))

    def gate(self, mos, x):
        metal = mos.gate_metal
        if not metal.x0 + 0.1 <= x <= metal.x1 - 0.1:
            raise RoutingError(f"{mos.name}: x = {x} is off its gate bar")
        return Tap(x, metal.cy, 1)

    def ring_strip_y(self):
        return NPN_Y + self.device.ring.y0

    def ring_strip_top(self):
        return self.ring_strip_y() + self.device.ring_bar

    def rppd_chain(self, row, x, length, nets, width=0.5):
        """Segments in series along a row; x is the centre of the first pad."""
        head = rule("Rppd_c") + rule("Cnt_a") + rule("Cnt_d")
        pad_offset = head - rule("Cnt_d") - rule("Cnt_a") / 2
        pads, start = [], x + pad_offset
        for index in range(len(nets) - 1):
            resistor = devices.poly_resistor(self.canvas, "rppd", start, ROW_Y[row], width, length, horizontal=True)
            left, right = sorted(resistor.ends, key=lambda box: box.x0)
            if index == 0:
                pads.append(left)
                self.router.keep(1, nets[0], left)
            else:
                bridge = Box(pads[-1].x0, left.y0, left.x1, left.y1)
                self.router.add(1, nets[index], bridge)
            pads.append(right)
            self.router.keep(1, nets[index + 1], right)
            start = right.cx + BRIDGE + pad_offset
        chain = type("Chain", (), {})()
        chain.pads, chain.nets, chain.row = pads, nets, row
        return chain

    # TAPS FOR ROUTING

    def emitter(self, npn):
        column = npn.x - ARM
        arm = Box(column - 0.1, npn.y - 0.15, npn.emitter.x0 + 0.1, npn.y + 0.15)
        self.router.add(2, npn.nets["E"], arm)
        return Tap(column, npn.y, 2)

    def emitter_on_track(self, npn, net, track):
        y = self.track_y(track)
        if not npn.emitter.y0 + 0.15 <= y <= npn.emitter.y1 - 0.15:
            raise RoutingError(f"{npn.name}: track {track} misses the emitter pad")
        self.canvas.via(2, npn.x, y)
        self.router.add(3, net, Box(npn.x - 0.145, y - 0.1, npn.x + 0.145, y + 0.1))

    def collector(self, npn):
        return Tap(npn.x, npn.collector.cy, 1)

    def base(self, npn):
        extension = Box(npn.base.x1 - 0.1, npn.base.y0, npn.x + ARM + 0.15, npn.base.y1)
        self.router.add(1, npn.nets["B"], extension)
        return Tap(npn.x + ARM, npn.base.cy, 1)

    def diode(self, npn, above):
        """Collector strapped to base beside the emitter column; the tap faces the track above or below."""
        x = npn.x + ARM
        collector = npn.collector
        self.router.add(1, npn.nets["C"], Box(collector.x1 - 0.1, collector.y0, x + 0.15, collector.y1))
        self.base(npn)
        self.router.via(1, npn.nets["C"], x, collector.cy)
        self.router.via(1, npn.nets["C"], x, npn.base.cy)
        self.router.wire(2, npn.nets["C"], x, npn.base.cy, x, collector.cy)
        return Tap(x, collector.cy if above else npn.base.cy, 2)

    def drain(self, mos, x):
        if not mos.drain_bar.x0 + 0.1 <= x <= mos.drain_bar.x1 - 0.1:
            raise RoutingError(f"{mos.name}: x = {x} is off its drain bar")
        return Tap(x, mos.drain_y, 2)

    def drain_up(self, mos, net, x, track):
        tap = self.drain(mos, x)
        self.router.wire(2, net, tap.x, tap.y, tap.x, self.track_y(track))
        self.router.via(2, net, tap.x, self.track_y(track))

    def resistor_end(self, chain, index):
        pad = chain.pads[index]
        return Tap(pad.cx, pad.cy, 1)

    def pin_stripe(self, name, x):
        half = TEMPLATE.pin_width_um / 2
        stripe = Box(x - half, PIN_SPAN[0], x + half, PIN_SPAN[1])
        self.canvas.rect("Metal2", stripe, "pin")
        self.canvas.label("Metal2", name, x, (PIN_SPAN[0] + PIN_SPAN[1]) / 2)
        self.router.add(2, name, stripe)
        return Tap(x, None, 3)   # the stripe crosses the track, so only a Via2 is needed

    # NETS

    def net(self, name, track, taps):
        y = self.track_y(track)
        self.router.track(name, y, min(tap.x for tap in taps), max(tap.x for tap in taps))
        for tap in taps:
            if tap.level == 1:
                self.router.via(1, name, tap.x, tap.y)
            if tap.level in (1, 2):
                # a column shorter than the Metal2 minimum area runs on past the track
                shortfall = MIN_COLUMN - abs(y - tap.y)
                far = y + (shortfall if y > tap.y else -shortfall) if shortfall > 0 else y
                self.router.wire(2, name, tap.x, tap.y, tap.x, far)
            self.router.via(2, name, tap.x, y)

    def column_to_vcc(self, x, y):
        top = self.height - TEMPLATE.landing_band_um - 0.2
        self.router.via(1, "VCC", x, y)
        self.router.wire(2, "VCC", x, y, x, top)
        self.router.via(1, "VCC", x, top)
        self.router.add(1, "VCC", Box(x - 0.15, top - 0.15, x + 0.15, self.height))

    def collector_to_vcc(self, npn):
        self.column_to_vcc(npn.x, npn.collector.cy)

    def end_to_vcc(self, chain, index):
        pad = chain.pads[index]
        self.router.add(1, "VCC", Box(pad.x0, pad.y0, pad.x1, self.height))

    def base_to_vcc(self, npn):
        tap = self.base(npn)
        self.column_to_vcc(tap.x, tap.y)

    def end_to_vee(self, chain, index):
        """Row 4 drops to the VEE rail, row 3 rises to the npn13G2 ring strip."""
        pad = chain.pads[index]
        if chain.row == 4:
            box = Box(pad.x0, 0, pad.x1, pad.y1)
        elif chain.row == 3:
            box = Box(pad.x0, pad.y0, pad.x1, self.ring_strip_top())
        else:
            raise RoutingError(f"row {chain.row} has no VEE beside it")
        self.router.add(1, "VEE", box)

    def vee_strap(self, x):
        """Ties the ring strip to the VEE rail where no source does."""
        self.router.add(1, "VEE", Box(x - 0.15, 0, x + 0.15, self.ring_strip_top()))

    def ptap(self, x0, x1):
        self.tie_to_vee(Box(x0, 0.65, x1, 1.05))

    def ptap_right_of(self, mos):
        """An upright ptap between an nMOS and the right edge, so that its far end has a tie within LU.b."""
        enclosure = rule("pSD_c")
        x0 = round(mos.activ.x1 + rule("pSD_d") + enclosure, 3)
        x1 = round(self.width - TEMPLATE.psd_inset_um - enclosure, 3)
        if x1 - x0 < rule("Cnt_a") + 2 * rule("Cnt_c"):
            raise RoutingError(f"{mos.name}: no room for a ptap between it and the right edge")
        self.tie_to_vee(Box(x0, mos.activ.y0, x1, mos.activ.y1))

    def tie_to_vee(self, activ):
        """A ptap on activ, its Metal1 down to the VEE rail."""
        devices.ptap(self.canvas, activ)
        self.router.add(1, "VEE", Box(activ.x0, 0, activ.x1, activ.y1))

    def ntap(self, x0, x1):
        activ = Box(x0, 13.95, x1, 14.4)
        devices.ntap(self.canvas, activ)
        self.router.add(1, "VCC", Box(x0, 13.95, x1, self.height))

    # OUTPUT

    def finish(self, ports):
        self.problems = self.router.problems()
        self.canvas.cell.flatten()
        return self

    def write(self, path):
        """The GDS and, beside it, the router's spacing report, which make check judges."""
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        report = [f"spacing problems: {len(self.problems)}"] + self.problems
        Path(path).with_suffix(".route.txt").write_text("\n".join(report) + "\n")
        if self.problems:
            print(f"{self.name}: {len(self.problems)} spacing problems, first: {self.problems[0]}", file=sys.stderr)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.canvas.cell)
        library.write_gds(str(path))
