# ------------------------------------------------------------------------------
# netlist.py   line writer for the generated block netlists
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


class Netlist:
    """Lines of one SPICE subcircuit file, with the kit's devices written in
    aligned columns and junction areas from the drawn width."""

    def __init__(self, column, digits):
        self.lines = []
        self.column = column
        self.digits = digits

    def out(self, text=""):
        self.lines.append(text)

    def num(self, value):
        return f"{value:.{self.digits}g}"

    def ruled(self, title, gap=True):
        self.out("* " + "-" * 78)
        self.out(f"* {title}")
        self.out("* " + "-" * 78)
        if gap:
            self.out()

    def mos(self, kind, name, drain, gate, source, body, width, length, fingers=1, note=""):
        area = self.num(0.29 * width)
        perimeter = self.num(2 * (width + 0.29))
        pad = self.column
        text = (f"x{name:<8} {drain:<{pad}} {gate:<{pad}} {source:<{pad}} {body:<4} "
                f"sky130_fd_pr__{kind} w={self.num(width)} l={self.num(length)}")
        if fingers > 1:
            text += f" nf={fingers}"
        text += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        self.out(text + (f"  $ {note}" if note else ""))

    def mim(self, name, top, bottom, side):
        pad = self.column
        self.out(f"x{name:<8} {top:<{pad}} {bottom:<{pad}} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")

    def resistor_chain(self, name, start, end, segments, length, note=""):
        nodes = [start] + [f"{name}{index}" for index in range(1, segments)] + [end]
        pad = self.column
        for index in range(segments):
            text = (f"x{name}{index + 1:<{pad - 1}} {nodes[index]:<{pad}} {nodes[index + 1]:<{pad}} vss  "
                    f"sky130_fd_pr__res_high_po_0p35 l={self.num(length)}")
            self.out(text + (f"  $ {note}" if note and index == 0 else ""))

    def write(self, cell):
        """Write to the path given on the command line, else to cells/."""
        target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / f"{cell}.spice"
        target.write_text("\n".join(self.lines) + "\n")
