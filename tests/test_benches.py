import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(?!\w)", re.IGNORECASE)
VDD = 1.8


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def value(text, names):
    """A SPICE number or a {...} expression of the deck's parameters, in SI units."""
    expression = NUMBER.sub(lambda match: repr(float(match[1]) * SCALE.get((match[2] or "").lower(), 1)),
                            text.strip("{}"))
    return eval(expression, {"__builtins__": {}}, dict(names))


def parameters(deck):
    names = {"vdd": VDD}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck):
        for name, text in re.findall(r"(\w+)=(\S+)", line):
            names[name] = value(text, names)
    return names


def pulses(deck, names):
    """Pulse sources as name: (node, v1, v2, delay, rise, fall, width, period)."""
    found = {}
    for name, node, arguments in re.findall(r"(?im)^(v\w+)\s+(\w+)\s+0\s+pulse\((.*)\)\s*$", deck):
        found[name.lower()] = (node, *(value(text, names) for text in arguments.split()))
    return found


def level(pulse, time):
    """A pulse source's voltage, or None on an edge."""
    _, low, high, delay, rise, fall, width, period = pulse
    if time < delay:
        return low
    phase = (time - delay) % period
    if phase < rise or width + rise <= phase < width + rise + fall:
        return None
    return high if phase < rise + width else low


def control_values(deck):
    control = deck.split(".control", 1)[1]
    return {name: value(text, {}) for name, text in re.findall(r"(?m)^let (\w+) = ([\d.e+-]+[a-z]*)\s*$", control)}


class RingCounter(unittest.TestCase):
    deck = read("benches/ring.sp")

    def setUp(self):
        self.names = parameters(self.deck)
        self.pulses = pulses(self.deck, self.names)
        self.timing = control_values(self.deck)

    def test_control_timing_matches_the_sources(self):
        self.assertAlmostEqual(self.timing["tcode"], self.names["tcode"], delta=1e-15)
        self.assertAlmostEqual(self.timing["tstart"], self.names["tstart"], delta=1e-15)
        self.assertEqual(self.timing["ncode"], 256)
        stop = value(re.search(r"(?m)^tran \S+ (\S+)", self.deck)[1], {})
        self.assertGreaterEqual(stop, self.names["tstart"] + 256 * self.names["tcode"])

    def test_counter_steps_every_code_in_order(self):
        # bit k is source vbk, reaching ring port codek through its resistor
        bits = [self.pulses[f"vb{bit}"] for bit in range(8)]
        for bit in range(8):
            self.assertRegex(self.deck, rf"(?im)^rb{bit}\s+{bits[bit][0]}\s+code{bit}\s")
        tcode, tstart = self.names["tcode"], self.names["tstart"]
        for code in range(256):
            # the window that the control section measures for this code
            for time in (tstart + code * tcode + 2e-9, tstart + (code + 1) * tcode - 0.2e-9):
                levels = [level(pulse, time) for pulse in bits]
                self.assertNotIn(None, levels, f"a bit is switching at {time:g} s")
                read_back = sum(1 << bit for bit, volts in enumerate(levels) if volts == VDD)
                self.assertEqual(read_back, code, f"at {time:g} s")

    def test_bench_wires_the_bits_to_the_ring_ports(self):
        ports = re.search(r"(?im)^\.subckt ring (.*)$", read("cells/ring.sp"))[1].split()
        instance = re.search(r"(?im)^xring (.*) ring\s*$", self.deck)[1].split()
        self.assertEqual(len(instance), len(ports))
        for port, net in zip(ports, instance):
            if port.startswith("code"):
                self.assertEqual(net, port)

    def test_level_reads_a_pulse(self):
        pulse = ("b", 0, VDD, 10e-9, 80e-12, 80e-12, 10e-9 - 80e-12, 20e-9)
        self.assertEqual(level(pulse, 5e-9), 0)
        self.assertIsNone(level(pulse, 10.04e-9))
        self.assertEqual(level(pulse, 15e-9), VDD)
        self.assertEqual(level(pulse, 25e-9), 0)
        self.assertEqual(level(pulse, 35e-9), VDD)


if __name__ == "__main__":
    unittest.main()
