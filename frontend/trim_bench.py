import os
import re
import sys
from pathlib import Path

from . import trim
from .measure import MeasureError, noise_figure_db, read_wrdata
from .ngspice_shared import NgSpice, SimulationError
from .quadrature import quadrature_conversion

ROOT = Path(__file__).resolve().parent.parent
CHAIN_DECK = ROOT / "benches" / "chain.sp"

READ_AT = (1.8, 27)
EVALUATE_AT = [(1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)]
SAVED = "rf_p rf_n if_i_p if_i_n if_q_p if_q_n"

# 10 ps moves the gain by under 0.01 dB against 8 ps and saves a fifth of the run, and the gain has settled
# within 0.001 dB 10 ns after the operating point, so 10 ns come ahead of the 100 ns window
TRANSIENT = "tran 10p 110n 0 10p"


def chain_circuit():
    """The chain bench's circuit, without its title and analyses, with its includes made absolute."""
    text = CHAIN_DECK.read_text()
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text).split("\n")[1:]
    lines = []
    for line in body:
        include = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
        if include:
            line = f'.include "{(CHAIN_DECK.parent / include[1]).resolve()}"'
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


class Chain:

    def __init__(self, folder, log, name="trim", circuit=None, extra=()):
        self.folder = folder
        self.name = name
        self.runs = 0
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"receive chain for {name}",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
            circuit or chain_circuit(),
            *extra,
            f".save {SAVED}",
            ".end", ""]))
        self.spice = NgSpice(log)
        for setting in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"):
            self.spice.command(setting)
        self.spice.command(f"source {deck}")

    def set_point(self, code, vdd, temp):
        # a change of temperature takes effect at the next analysis
        for command in (f"alterparam code={code}", f"alterparam vdd={vdd}", "reset", f"option temp={temp}"):
            self.spice.command(command)

    def transient(self, columns, analysis=TRANSIENT):
        """One chain transient at the present point, 110 ns unless told; {name: expression} written to a wrdata file."""
        self.runs += 1
        waveform = self.folder / f"{self.name}_{self.runs}.txt"
        lets = [f"let {name} = {expression}" for name, expression in columns.items()]
        for command in (analysis, *lets, f"wrdata {waveform} {' '.join(columns)}", "destroy all"):
            self.spice.command(command)
        return waveform

    def conversion(self, code, vdd, temp):
        """Both paths' gains from the pins, their IF amplitudes and the image rejection, at one code, supply and temperature."""
        self.set_point(code, vdd, temp)
        waveform = self.transient({"rf": "v(rf_p) - v(rf_n)", "if_i": "v(if_i_p) - v(if_i_n)", "if_q": "v(if_q_p) - v(if_q_n)"})
        figures = quadrature_conversion(read_wrdata(waveform))
        waveform.unlink()
        return figures

    def noise_figure(self, code, vdd, temp, frequency=2.44e9):
        """LNA noise figure from .noise, against the 50 ohm source resistors of the chain bench."""
        self.set_point(code, vdd, temp)
        for command in ("save all", f"noise v(xdut.lna_p, xdut.lna_n) vrf_p lin 1 {frequency:g} {frequency:g} 1"):
            self.spice.command(command)
        printed = "\n".join(self.spice.command("print onoise_spectrum onoise_rrf_p onoise_rrf_n"))
        for command in ("destroy all", "delete all", f"save {SAVED}"):
            self.spice.command(command)
        values = dict(re.findall(r"(onoise_\w+) = (\S+)", printed))
        try:
            total, source_p, source_n = (float(values[name]) for name in ("onoise_spectrum", "onoise_rrf_p", "onoise_rrf_n"))
        except (KeyError, ValueError):
            raise MeasureError(f"the noise run printed no densities: {printed!r}") from None
        return noise_figure_db(total ** 2, source_p ** 2 + source_n ** 2, temp)


def supply_term(gains):
    """Largest gain change from the lowest to the highest supply at one temperature, from {(vdd, temp): dB}."""
    low, high = min(vdd for vdd, _ in gains), max(vdd for vdd, _ in gains)
    temps = {temp for _, temp in gains}
    if low == high or any((vdd, temp) not in gains for vdd in (low, high) for temp in temps):
        raise MeasureError(f"no supply pair at every temperature in {sorted(gains)}")
    return max((gains[high, temp] - gains[low, temp] for temp in temps), key=abs)


def evaluation(trimmed, untrimmed):
    """Printed figures of one evaluation point: both gains of the I path, and the Q path and image rejection as trimmed."""
    lines = [f"gain_db = {trimmed['gain_db']:.4f}", f"untrimmed_gain_db = {untrimmed['gain_db']:.4f}"]
    lines += [f"{name} = {trimmed[name]:.4f}" for name in ("q_gain_db", "irr_db", "gain_ratio_db", "phase_error_deg")]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with open(folder / "trim_ngspice.log", "w") as log:
        try:
            chain = Chain(folder, log)
            read = chain.conversion(trim.MID_CODE, *READ_AT)
            print(f"read_if_mv = {read['if_amplitude'] * 1e3:.5f}")
            print(f"read_q_if_mv = {read['q_if_amplitude'] * 1e3:.5f}")
            code = trim.pick_code(read["if_amplitude"], read["q_if_amplitude"])
            print(f"code = {code}")
            untrimmed_at = {}
            for vdd, temp in EVALUATE_AT:
                untrimmed = chain.conversion(trim.MID_CODE, vdd, temp)
                trimmed = untrimmed if code == trim.MID_CODE else chain.conversion(code, vdd, temp)
                untrimmed_at[vdd, temp] = untrimmed["gain_db"]
                print(f"* at {vdd} V, {temp} C")
                print(evaluation(trimmed, untrimmed))
                print(f"nf_db = {chain.noise_figure(code, vdd, temp):.4f}")
            print(f"supply_term_db = {supply_term(untrimmed_at):.4f}")
        except (SimulationError, MeasureError, trim.TrimError, KeyError) as error:
            sys.exit(f"trim bench failed: {error}")


if __name__ == "__main__":
    main()
