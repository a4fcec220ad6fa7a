# -----------------------------------------------------------------------------
# model_check.py  array model parameters and access check at one corner
# -----------------------------------------------------------------------------
"""python3 -m tools.model_check, the command of the model bench, run by signoff at one corner."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CLOCK_NS = 2.5
ACCESS_CLOCKS = 4
VALID_SHARE = 0.1          # DOUT within 10% of its rail counts as valid
SAE_SHARE = 0.1            # SAE taken at 10% of its swing, as the read and trip benches do
TRIP_SEEDS = (1, 2, 3, 4, 5)

# row path bench: E0 of each read and the row it reads
ROWPATH_STARTS_NS = (12.5, 22.5)
ROWPATH_ROWS = ("rwl63", "rwl127")

# column bench: E0, wordline, sector read and stored bit of each access
COLUMN_READS = (
    (5.0, "rwl62", 0, 0),
    (15.0, "rwl63", 0, 1),
    (25.0, "rwl126", 1, 0),
    (35.0, "rwl127", 1, 1),
    (45.0, "rwl62", 0, 0),
)

# macro bench: E0 and DOUT after each access
MACRO_STARTS_NS = (12.5, 22.5, 32.5, 42.5, 52.5)
MACRO_EXPECT = (0, 1, 0, 1, 0)

PARAMETERS = (
    "supply_v",
    "rwl_delay_ns",
    "sae_delay_ns",
    "rbl_slew_mv_per_ns",
    "droop_mv_per_ns",
    "ref_droop_read0_mv_per_ns",
    "ref_droop_read1_mv_per_ns",
    "trip_mean_mv",
    "trip_sigma_mv",
    "sense_to_out_ns",
)


class ModelCheckError(Exception):
    """A block run or measurement failed, so the model cannot be judged."""


# =============================================================================
# Waveforms
# =============================================================================

def load(path, names):
    """{name: column} of an ngspice wrdata file written with wr_singlescale and wr_vecnames, time in ns."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise ModelCheckError(f"cannot read {path}: {error}") from None
    lowered = [name.lower() for name in header]
    wanted = ["time"] + [f"v({name})" for name in names]
    for name in wanted:
        if lowered.count(name) != 1:
            raise ModelCheckError(f"{path}: the header {' '.join(header) or '(empty)'} lacks {name}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ModelCheckError(f"{path}: a line is not a row of {len(header)} numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise ModelCheckError(f"{path}: expected rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, lowered.index("time")]) <= 0):
        raise ModelCheckError(f"{path}: time does not rise, or a value is not finite")
    wave = {"time": table[:, lowered.index("time")] * 1e9}
    for name in names:
        wave[name] = table[:, lowered.index(f"v({name})")]
    return wave


def crossing(time, value, level, rising, after, before, last=False):
    """First (or last) time in (after, before] at which value passes level in the given direction."""
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + share * (time[index + 1] - time[index])
    times = times[(times > after) & (times <= before)]
    if not len(times):
        edge = "rising" if rising else "falling"
        raise ModelCheckError(f"no {edge} crossing of {level:.3f} V between {after:.3f} and {before:.3f} ns")
    return times[-1] if last else times[0]


def clock_edge(wave, vdd, nominal_ns):
    """The single rising CLK edge at half supply within a quarter period of nominal_ns."""
    early, late = nominal_ns - CLOCK_NS / 4, nominal_ns + CLOCK_NS / 4
    edge = crossing(wave["time"], wave["clk"], vdd / 2, True, early, late)
    try:
        crossing(wave["time"], wave["clk"], vdd / 2, True, edge, late)
    except ModelCheckError:
        return edge
    raise ModelCheckError(f"more than one rising CLK edge near {nominal_ns:.3f} ns")


# =============================================================================
# Measurements
# =============================================================================

def rowpath_figures(wave, vdd):
    """Worst delays from the CLK pin, E0 to RWL and precharge release at 50% and E1 to SAE at 10%, and the
    slowest 10-90% rise of RWL and SAE."""
    time = wave["time"]
    rwl, sae, pch, edge, sae_edge = [], [], [], [], []
    for start, row in zip(ROWPATH_STARTS_NS, ROWPATH_ROWS):
        e0 = clock_edge(wave, vdd, start)
        e1 = clock_edge(wave, vdd, start + CLOCK_NS)
        rise = crossing(time, wave[row], vdd / 2, True, e0, e0 + 2 * CLOCK_NS)
        rwl.append(rise - e0)
        low = crossing(time, wave[row], 0.1 * vdd, True, e0, rise)
        high = crossing(time, wave[row], 0.9 * vdd, True, rise, e0 + 2 * CLOCK_NS)
        edge.append(high - low)
        sense = crossing(time, wave["sae"], SAE_SHARE * vdd, True, e1, e1 + CLOCK_NS)
        sae.append(sense - e1)
        low = crossing(time, wave["sae"], 0.1 * vdd, True, e1, e1 + CLOCK_NS)
        sae_edge.append(crossing(time, wave["sae"], 0.9 * vdd, True, low, e1 + CLOCK_NS) - low)
        pch.append(crossing(time, wave["pch_b"], vdd / 2, True, e0, e1) - e0)
    return {
        "rwl_delay_ns": max(rwl),
        "sae_delay_ns": max(sae),
        "pch_delay_ns": max(pch),
        "rwl_edge_ns": max(edge),
        "sae_edge_ns": max(sae_edge),
    }


def column_figures(wave, vdd):
    """Bitline rates over the wordline-to-SAE window, and the SAE-to-DOUT delay.

    Each rate is the bitline's fall from RWL at 50% to SAE over that window.
    It starts from the bitline's own level at RWL, since the release of
    precharge lifts both lines alike by some millivolts. The slowest read-1
    slew, the fastest droops and the slowest DOUT are kept. The reference's
    droop is kept apart for read-0s and read-1s, because in a read-1 it holds
    the pull that the falling selected line puts on it.
    """
    time = wave["time"]
    slews, droops, delays = [], [], []
    references = {0: [], 1: []}
    previous = None
    for start, row, sector, bit in COLUMN_READS:
        end = start + ACCESS_CLOCKS * CLOCK_NS
        rise = crossing(time, wave[row], vdd / 2, True, start, end)
        sae = crossing(time, wave["sae"], SAE_SHARE * vdd, True, rise, end)
        window = sae - rise
        selected, reference = wave[f"rbl{sector}"], wave[f"rbl{1 - sector}"]
        fall = np.interp(rise, time, selected) - np.interp(sae, time, selected)
        (slews if bit else droops).append(1000 * fall / window)
        fall = np.interp(rise, time, reference) - np.interp(sae, time, reference)
        references[bit].append(1000 * fall / window)

        level = np.interp(end - 0.2, time, wave["dout"])
        if not (level >= (1 - VALID_SHARE) * vdd if bit else level <= VALID_SHARE * vdd):
            raise ModelCheckError(f"the column read of {row} at {start:.1f} ns gave DOUT {level:.3f} V, "
                                  f"expected {bit}")
        if previous is not None and previous != bit:
            threshold = (1 - VALID_SHARE) * vdd if bit else VALID_SHARE * vdd
            delays.append(crossing(time, wave["dout"], threshold, bool(bit), sae, end, last=True) - sae)
        previous = bit
    if not slews or not droops or not delays:
        raise ModelCheckError("the column run holds no read-1, read-0 or DOUT change")
    figures = {
        "rbl_slew_mv_per_ns": min(slews),
        "droop_mv_per_ns": max(droops),
        "ref_droop_read0_mv_per_ns": max(references[0]),
        "ref_droop_read1_mv_per_ns": max(references[1]),
        "sense_to_out_ns": max(delays),
    }
    return figures


def trip_figures(nominal_mv, samples_mv):
    """Mean from the nominal run and sigma from the mismatch samples."""
    samples = np.asarray(samples_mv, dtype=float)
    if len(samples) < 2 or not np.isfinite(nominal_mv) or not np.all(np.isfinite(samples)):
        raise ModelCheckError("the trip needs a finite nominal and at least two samples")
    return {"trip_mean_mv": float(nominal_mv), "trip_sigma_mv": float(np.std(samples, ddof=1))}


def access_figure(wave, vdd, starts_ns, expect):
    """Worst clock-to-valid over the accesses that turn DOUT, from E0 at 50% to DOUT within 10% of its rail."""
    time = wave["time"]
    length = ACCESS_CLOCKS * CLOCK_NS
    if time[-1] < starts_ns[-1] + length:
        raise ModelCheckError(f"the run ends at {time[-1]:.3f} ns, before the last access does")
    worst, previous = None, None
    for start, bit in zip(starts_ns, expect):
        e0 = clock_edge(wave, vdd, start)
        level = np.interp(e0 + length, time, wave["dout"])
        if not (level >= (1 - VALID_SHARE) * vdd if bit else level <= VALID_SHARE * vdd):
            raise ModelCheckError(f"the macro read at {e0:.3f} ns gave DOUT {level:.3f} V, expected {bit}")
        if previous is not None and previous != bit:
            threshold = (1 - VALID_SHARE) * vdd if bit else VALID_SHARE * vdd
            delay = crossing(time, wave["dout"], threshold, bool(bit), e0, e0 + length, last=True) - e0
            worst = delay if worst is None else max(worst, delay)
        previous = bit
    if worst is None:
        raise ModelCheckError("no macro read turned DOUT")
    return worst


def printed(text, name):
    """The number printed as 'name = number'; exactly one such line must be there."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ModelCheckError(f"expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelCheckError(f"'{name} = {found[0]}' is not a number") from None
    if not np.isfinite(value):
        raise ModelCheckError(f"'{name} = {found[0]}' is not finite")
    return value


def error_pct(model, transistor):
    return 100 * abs(model - transistor) / transistor


# =============================================================================
# Runs
# =============================================================================

class Runner:
    """Writes and runs the block decks in the corner's folder, one at a time, and keeps their CPU time."""

    def __init__(self, folder, header, netlist, pdk_root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.kit_cells = os.path.join(pdk_root, KIT_CELLS)
        self.cpu = {}
        for path in (header, netlist, self.kit_cells):
            if not os.path.isfile(path):
                raise ModelCheckError(f"missing {path}")

    def control_copy(self):
        """control.spice with the controller's vvp at its absolute path."""
        vvp = os.path.join(ROOT, "build", "rdctl.vvp")
        if not os.path.isfile(vvp):
            raise ModelCheckError(f"missing {vvp}; run make rtl")
        with open(os.path.join(ROOT, "benches", "control.spice")) as stream:
            text = stream.read()
        if text.count("$ROOT/build/rdctl.vvp") != 1:
            raise ModelCheckError("control.spice does not name $ROOT/build/rdctl.vvp once")
        path = os.path.join(self.folder, "model_control.spice")
        with open(path, "w") as stream:
            stream.write(text.replace("$ROOT/build/rdctl.vvp", vvp))
        return path

    def deck(self, name, title, body, header=None, extra=()):
        path = os.path.join(self.folder, f"{name}.sp")
        lines = [title, f".include {header or self.header}", f".include {self.netlist}",
                 f".include {self.kit_cells}", *extra, f".include {body}", ".end", ""]
        with open(path, "w") as stream:
            stream.write("\n".join(lines))
        return path

    def ngspice(self, name, deck, block):
        """Run one deck; its log is NAME.log. Any ngspice error fails the check."""
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=stream,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[block] = self.cpu.get(block, 0.0) + usage.ru_utime + usage.ru_stime
        with open(log) as stream:
            text = stream.read()
        if process.returncode != 0:
            raise ModelCheckError(f"ngspice exited with {process.returncode} on {deck}; see {log}")
        errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
        if errors:
            raise ModelCheckError(f"ngspice reported '{errors[0].strip()}' on {deck}; see {log}")
        return text

    def fresh(self, name):
        """Path of a run's waveform, with any earlier copy removed."""
        path = os.path.join(self.folder, f"{name}.dat")
        if os.path.exists(path):
            os.remove(path)
        return path

    # -------------------------------------------------------------------------

    def rowpath(self, vdd, control):
        data = self.fresh("model_rowpath")
        body = self.body_with("model_rowpath", os.path.join(ROOT, "benches", "model_rowpath.spice"), [])
        deck = self.deck("model_rowpath", "model rowpath: row path delays", body, extra=[f".include {control}"])
        self.ngspice("model_rowpath", deck, "rowpath")
        return rowpath_figures(load(data, ("clk", "rwl63", "rwl127", "sae", "pch_b")), vdd)

    def column(self, vdd, row):
        data = self.fresh("model_column")
        settings = [f".param pch_delay = {row['pch_delay_ns']:.4f}n",
                    f".param rwl_delay = {row['rwl_delay_ns']:.4f}n",
                    f".param sae_delay = {row['sae_delay_ns']:.4f}n",
                    f".param rwl_edge = {row['rwl_edge_ns']:.4f}n",
                    f".param sae_edge = {row['sae_edge_ns']:.4f}n"]
        body = self.body_with("model_column", os.path.join(ROOT, "benches", "model_column.spice"), settings)
        deck = self.deck("model_column", "model column: bitlines and sense of the critical column", body)
        self.ngspice("model_column", deck, "column")
        names = ("rwl62", "rwl63", "rwl126", "rwl127", "rbl0", "rbl1", "sae", "dout")
        return column_figures(load(data, names), vdd)

    def body_with(self, name, path, settings):
        """A copy of a bench body with its .param defaults replaced by the settings given."""
        with open(path) as stream:
            text = stream.read()
        for setting in settings:
            key = setting.split()[1]
            pattern = rf"^\.param {key}\s*=.*$"
            if len(re.findall(pattern, text, re.M)) != 1:
                raise ModelCheckError(f"{path} does not set {key} once")
            text = re.sub(pattern, setting, text, flags=re.M)
        text = absolute_includes(text)
        copy = os.path.join(self.folder, f"{name}_body.spice")
        with open(copy, "w") as stream:
            stream.write(text)
        return copy

    def trip(self, seed):
        """trip_mv of the trip bench at S2, sector 0; with a seed, one mismatch sample."""
        benches = os.path.join(ROOT, "benches")
        with open(os.path.join(benches, "trip.sp")) as stream:
            body = stream.read().split("\n", 1)[1]
        body = absolute_includes(body)
        body_copy = os.path.join(self.folder, "model_trip_body.spice")
        with open(body_copy, "w") as stream:
            stream.write(body)

        name = "model_trip_nominal" if seed is None else f"model_trip_seed{seed}"
        header = None
        if seed is not None:
            header = os.path.join(self.folder, f"{name}_header.spice")
            with open(self.header) as stream:
                text = stream.read()
            text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
            text, seeded = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
            if switched != 1 or seeded != 1:
                raise ModelCheckError(f"{self.header} lacks MC_MM_SWITCH=0 or .option seed")
            with open(header, "w") as stream:
                stream.write(text)
        deck = self.deck(name, "model trip: sense trip differential of the column slice", body_copy, header=header)
        return printed(self.ngspice(name, deck, "trip"), "trip_mv")

    def macro(self, vdd, control):
        data = self.fresh("model_macro")
        body = self.body_with("model_macro", os.path.join(ROOT, "benches", "model_macro.spice"), [])
        deck = self.deck("model_macro", "model macro: whole-macro reads", body, extra=[f".include {control}"])
        self.ngspice("model_macro", deck, "macro")
        return access_figure(load(data, ("clk", "dout")), vdd, MACRO_STARTS_NS, MACRO_EXPECT)


def absolute_includes(text):
    """The deck text with each relative .include made absolute from benches/, as signoff resolves it."""
    def resolve(match):
        path = match[1]
        if not os.path.isabs(path):
            path = os.path.normpath(os.path.join(ROOT, "benches", path))
        if not os.path.isfile(path):
            raise ModelCheckError(f"the deck includes {path}, which does not exist")
        return f".include {path}"
    return re.sub(r"^\.include\s+(\S+)\s*$", resolve, text, flags=re.M)


def write_parameters(path, params, corner):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ModelCheckError(f"no value for {', '.join(missing)}")
    unusable = [name for name in PARAMETERS if not np.isfinite(params[name])]
    if unusable:
        raise ModelCheckError(f"{', '.join(unusable)} is not finite")
    lines = [
        "# Array model parameters, written by tools/model_check.py (make model-check",
        f"# CORNER={corner}) from the block runs at {corner} on the extracted column.",
        "# The tt file is kept as model/params_tt.txt, so that the logic bench can",
        "# run the model without transistors.",
        "",
    ]
    width = max(len(name) for name in PARAMETERS)
    lines += [f"{name:<{width}}  {params[name]:.4f}" for name in PARAMETERS]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def march(folder, params_path):
    """(failed_reads, access_ns) of the model's march in Icarus."""
    vvp = os.path.join(folder, "model_march.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("model/march_tb.sv", "model/oshskewread.sv", "model/skewread_array.sv", "rtl/rdctl.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", vvp, *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelCheckError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", vvp, f"+model_params={params_path}"], capture_output=True, text=True)
    with open(os.path.join(folder, "model_march.log"), "w") as stream:
        stream.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelCheckError(f"the march exited with {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    return int(printed(run.stdout, "failed_reads")), printed(run.stdout, "access_ns")


# =============================================================================
# Main
# =============================================================================

def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "PDK_ROOT"):
            if not os.environ.get(name):
                raise ModelCheckError(f"{name} is not set")
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"])
        control = runner.control_copy()

        # row path
        row = runner.rowpath(vdd, control)

        # column
        column = runner.column(vdd, row)

        # trip
        nominal = runner.trip(None)
        samples = [runner.trip(seed) for seed in TRIP_SEEDS]
        trip = trip_figures(nominal, samples)

        params = {"supply_v": vdd, **row, **column, **trip}
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params_path, params, corner)
        failed, model_access = march(folder, params_path)

        # Transistors, last and alone: a whole-macro run holds some 3 GB,
        # as much as any other run that CI may hold beside it.
        transistor_access = runner.macro(vdd, control)
    except (ModelCheckError, ValueError, OSError) as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 1

    print(f"failed_reads = {failed}")
    print(f"access_ns = {model_access:.4f}")
    print(f"transistor_access_ns = {transistor_access:.4f}")
    print(f"access_error_pct = {error_pct(model_access, transistor_access):.2f}")
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.4f}")
    print(f"pch_delay_ns = {row['pch_delay_ns']:.4f}")
    print(f"rwl_edge_ns = {row['rwl_edge_ns']:.4f}")
    print(f"sae_edge_ns = {row['sae_edge_ns']:.4f}")
    for block in ("rowpath", "column", "trip", "macro"):
        print(f"cpu_{block}_s = {runner.cpu.get(block, 0.0):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
