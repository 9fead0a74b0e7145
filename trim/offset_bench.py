"""Offset bench: the production trim on one simulated die, then its offset at the corner.

One ngspice process a die, driven through its command pipe: TRP is read at 27 C and 1.8 V, the bin
is applied, the offset code is searched there, and the trim is then held while the corner's supply
and temperature are restored. Run by signoff for each corner and seed.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tersa_trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_PF = 20.0
MARK = "@@done"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"error|no such command|not found|singular|too small|aborted|cannot|can't", re.I)


class SimulationError(RuntimeError):
    pass


def deck_text(header, netlist):
    return "\n".join([
        "* TERSA offset bench",
        f".include {header}",
        f".include {netlist}",
        # KLU: each operating point in less time than Sparse, the same offsets
        ".option klu",
        f".include {ROOT / 'analog' / 'tersa_channel.spice'}",
        f".param cdet={DETECTOR_PF:g}p",
        f".include {ROOT / 'bench' / 'fixture.inc'}",
        "vdd vdd 0 {vdd}",
        "xdut vdd 0 in outp outn bin0 bin1 bin2 ofs0 ofs1 ofs2 ofs3 trp tersa_channel",
        ".end",
        "",
    ])


class Ngspice:
    """An ngspice process fed one command at a time; each answer ends at an echoed mark."""

    def __init__(self, deck, folder, log):
        self.log = log
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, line):
        self.process.stdin.write(f"{line}\necho {MARK}\n")
        self.process.stdin.flush()
        answer = []
        for text in self.process.stdout:
            self.log.write(text)
            if text.strip() == MARK:
                break
            if not text.startswith("ngspice") and TROUBLE.search(text):
                raise SimulationError(f"ngspice, after '{line}': {text.strip()}")
            answer.append(text)
        else:
            raise SimulationError(f"ngspice stopped during '{line}'")
        return answer

    def value(self, expression):
        self.command(f"let probe_value = {expression}")
        for text in self.command("print probe_value"):
            found = re.fullmatch(rf"\s*probe_value\s*=\s*({NUMBER})\s*", text)
            if found:
                return float(found[1])
        raise SimulationError(f"no value printed for {expression}")

    def op(self):
        text = "".join(self.command("op"))
        if "No. of Data Rows : 1" not in text:
            raise SimulationError("the operating point did not converge")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)


def set_pins(sim, prefix, bits, code, high):
    for bit in range(bits):
        level = high if code >> bit & 1 else 0.0
        sim.command(f"alter v{prefix}{bit} dc = {level:g}")


def set_bin(sim, trim_bin, high):
    # decoder input: bin number in binary
    set_pins(sim, "bin", 3, trim_bin, high)


def offset(sim):
    sim.op()
    return sim.value("v(outp) - v(outn)")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/offset"))
    if not header or not netlist:
        sys.exit("offset_bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "offset.spice"
    deck.write_text(deck_text(Path(header).resolve(), Path(netlist).resolve()))

    with open(folder / "ngspice.log", "w") as log:
        sim = Ngspice(deck, folder, log)
        try:
            # untrimmed, at the corner
            set_bin(sim, tersa_trim.UNTRIMMED_BIN, corner_vdd)
            set_pins(sim, "ofs", 4, tersa_trim.UNTRIMMED_CODE, corner_vdd)
            untrimmed = offset(sim)

            # wafer probe: 27 C, 1.8 V, 50 uA into TRP
            sim.command(f"option temp={tersa_trim.PROBE_TEMPERATURE_C:g}")
            sim.command(f"alter vdd dc = {tersa_trim.PROBE_SUPPLY_V:g}")
            sim.command(f"alter itrp dc = {tersa_trim.PROBE_CURRENT_A:g}")
            sim.op()
            trim_bin = tersa_trim.bin_from_reading(sim.value("v(trp)"))
            sim.command("alter itrp dc = 0")
            set_bin(sim, trim_bin, tersa_trim.PROBE_SUPPLY_V)

            def measure(code):
                set_pins(sim, "ofs", 4, code, tersa_trim.PROBE_SUPPLY_V)
                return offset(sim)

            code, residual, tried = tersa_trim.search_offset(measure, DETECTOR_PF)
            log.write(f"offset search: {tried}\n")

            # trim held, back at the corner
            sim.command(f"option temp={corner_temp:g}")
            sim.command(f"alter vdd dc = {corner_vdd:g}")
            set_bin(sim, trim_bin, corner_vdd)
            set_pins(sim, "ofs", 4, code, corner_vdd)
            trimmed = offset(sim)
        finally:
            sim.close()

    print(f"offset_mv = {1e3 * abs(trimmed):.4g}")
    print(f"offset_untrimmed_mv = {1e3 * abs(untrimmed):.4g}")
    print(f"probe_residual_mv = {1e3 * residual:.4g}")
    print(f"bin = {trim_bin}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, tersa_trim.ProbeFault, ValueError, OSError, KeyError) as problem:
        sys.exit(f"offset_bench: {problem}")
