import os
import string

from tester import measure

FREQUENCY = 2.45e9
R_BITS, C_BITS = 8, 7
R_START, C_START = 128, 64
POLISH_REACH = (4, 1)
# RC of the banks' source-drain feeds, up to 8.5 ns (sizing/size_banks.py): the slowest settling of the rf path
# while the codes are held, as they are through every transient of the tester
FEED_RC = 8.5e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bridge codes (n1 = C1CODE, n2 = C2CODE) of k = (13 + n2)/(13 + n1)
BRIDGES = {1.0: (8, 8), 0.5: (15, 1), 2.0: (1, 15)}

DECK = """mazbal balance search
.include ${header}
.include ${netlist}
.include ${root}/cells/mazbal_core.sp
.include ${root}/benches/fixtures.sp
.include ${root}/benches/mixer_load.sp

* supplies behind their bond wires, ground on the paddle
vvdd vdd_board 0 dc ${vdd}
xvddpin vdd vdd_board 0 supply_pin
vvddh vddh_board 0 dc ${vddh}
xvddhpin vddh vddh_board 0 supply_pin
iiref vdd iref dc 100u

xcore tx ant rxout vdet vdetref iref ${pins} vdd vddh 0 mazbal_core

* tx from 50 ohm, ac for the reads and sine for a transient
vtx txs 0 dc 0 ac 1 sin(0 0 ${frequency})
rtx txs tx 50

* antenna network, with a source behind the antenna for the receive direction
xpackage ant port antenna_network
${antenna_lines}
vant antsrc 0 dc 0 ac 0
xmix rxout vdd 0 mixer_load

* code pins through 1k
${code_lines}
.end
"""


class BalanceError(RuntimeError):
    pass


def code_pins():
    return (
        [f"c1code{i}" for i in range(4)]
        + [f"c2code{i}" for i in range(4)]
        + [f"rcode{i}" for i in range(R_BITS)]
        + [f"ccode{i}" for i in range(C_BITS)]
    )


def pin_levels(n1, n2, r, c, vdd):
    """Voltage of every code pin for bridge codes n1, n2 and balance codes r, c."""
    levels = {}
    for prefix, code, bits in (("c1code", n1, 4), ("c2code", n2, 4), ("rcode", r, R_BITS), ("ccode", c, C_BITS)):
        if not 0 <= code < 1 << bits:
            raise BalanceError(f"{prefix[:-4]} code {code} is outside 0 to {(1 << bits) - 1}")
        for bit in range(bits):
            levels[f"{prefix}{bit}"] = vdd if (code >> bit) & 1 else 0.0
    return levels


def code_pin_lines():
    """A source behind 1 kohm for every code pin, set later with alter."""
    lines = []
    for pin in code_pins():
        lines.append(f"v{pin} {pin}_drive 0 dc 0")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return lines


def deck(header, netlist, vdd, vddh, antenna_lines=("rant port antsrc 50",)):
    fields = {
        "header": os.path.abspath(header),
        "netlist": os.path.abspath(netlist),
        "root": ROOT,
        "vdd": f"{vdd:.6g}",
        "vddh": f"{vddh:.6g}",
        "pins": " ".join(code_pins()),
        "code_lines": "\n".join(code_pin_lines()),
        "antenna_lines": "\n".join(antenna_lines),
        "frequency": f"{FREQUENCY:.6g}",
    }
    return string.Template(DECK).substitute(fields).splitlines()


class Balance:
    """AC balance of the core on the deck's antenna case, searched by the bench's own codes."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.levels = {}

    def set_codes(self, n1, n2, r, c):
        for pin, level in pin_levels(n1, n2, r, c, self.vdd).items():
            if self.levels.get(pin) != level:
                self.session.alter_dc(f"v{pin}", level)
                self.levels[pin] = level

    def transfer(self, n1, n2, r, c):
        self.set_codes(n1, n2, r, c)
        self.session.command("destroy all")
        self.session.run(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")
        values = {name: complex(self.session.vector(name)[0]) for name in ("v(rxout)", "v(port)", "v(txs)")}
        if values["v(txs)"] == 0:
            raise BalanceError("the Tx source reads zero")
        return values

    def receive_gain(self, n1, n2, r, c):
        """Antenna-to-RXOUT voltage gain from the antenna's 50 ohm source."""
        self.set_codes(n1, n2, r, c)
        self.session.alter_ac("vtx", 0.0)
        self.session.alter_ac("vant", 1.0)
        try:
            self.session.command("destroy all")
            self.session.run(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")
            return complex(self.session.vector("v(rxout)")[0])
        finally:
            self.session.alter_ac("vtx", 1.0)
            self.session.alter_ac("vant", 0.0)

    def isolation(self, n1, n2, r, c):
        """Antenna-to-RXOUT gain over TX-to-RXOUT gain in dB, both from their 50 ohm sources."""
        tx = self.transfer(n1, n2, r, c)["v(rxout)"]
        return float(measure.isolation_db(self.receive_gain(n1, n2, r, c), tx))

    def search(self, k):
        if k not in BRIDGES:
            raise BalanceError(f"no bridge code for k = {k}")
        return self.search_at(*BRIDGES[k])

    def search_at(self, n1, n2):
        """The AC search of the R and C codes at bridge codes n1, n2, with the leakage and Tx IL at its code."""

        def leakage(r, c):
            values = self.transfer(n1, n2, r, c)
            return float(measure.db20(values["v(rxout)"] / values["v(txs)"]))

        result = measure.search_codes(leakage, R_START, C_START, R_BITS, C_BITS, reach=POLISH_REACH)
        values = self.transfer(n1, n2, result["r"], result["c"])
        return {
            "n1": n1,
            "n2": n2,
            "r": result["r"],
            "c": result["c"],
            "leakage_db": float(measure.db20(values["v(rxout)"] / values["v(txs)"])),
            "il_db": float(measure.insertion_loss_db(values["v(port)"], values["v(txs)"])),
            "reads": result["reads"],
        }


def supplies():
    values = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDH"):
        try:
            values[name] = float(os.environ[name])
        except KeyError:
            raise BalanceError(f"environment lacks {name}") from None
        except ValueError:
            raise BalanceError(f"{name} is not a number: {os.environ[name]!r}") from None
        if not 0 < values[name] < 10:
            raise BalanceError(f"{name} is out of range: {values[name]}")
    return values["SIGNOFF_VDD"], values["SIGNOFF_VDDH"]
