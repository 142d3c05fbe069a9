"""Lerka-Quad closed loop: the RTL top lq_logic under cocotb on Icarus, driven by the model"""
import json
import os
import time
from pathlib import Path

from model import lq_model

ROOT = Path(__file__).resolve().parent.parent

HCLK_PS = 5000           # 200 MHz
RESET_NS = 4.0           # rst_n low from the scenario's start
JOB_ENV = "LQ_CLOSURE_JOB"
OUTPUTS = ("c", "f", "tdc_en", "oe", "lock", "cal_fail", "cs", "fs")


class ClosureError(Exception):
    pass


def scenario(name, ref, t_end_ns, start_words=None, writes=(), t_release_ns=RESET_NS, track=None):
    """One run from reset: the reference pieces (lq_model.reference_edges), the run's length,
    the latch words at power-up (five (c, f), m1..m4 then the slave, whose coarse bits rst_n
    presets; None: the measurement code) and the register writes [(t_ns, addr, data)], every
    time from the run's start. With track (C, f) the
    logic starts in lock at that code instead (track_preset); the model's divider still starts
    at t_release_ns."""
    return {"name": name, "ref": [list(p) for p in ref], "t_end_ns": float(t_end_ns),
            "start_words": [list(w) for w in start_words] if start_words else None,
            "writes": [list(w) for w in writes], "t_release_ns": float(t_release_ns),
            "track": list(track) if track else None}


def track_preset(c, f):
    """The registers that put lq_logic, just out of reset, in TRACK and lock at (C, f): the
    state model/lq_cosim_track.sv sets at time 0 for the loop bench's transistor run (every other
    register at its reset value there too). fresh is set, so the first decision is not used."""
    if not (0 <= int(c) <= 7 and 0 <= int(f) <= 63):
        raise ClosureError(f"C{c} f{f} is not a code")
    return [("rck_m", 1), ("rst_ck_n", 1), ("rh_m", 1), ("rst_h_n", 1),
            ("blank", 0), ("rl_2", 0), ("rl_1", 0),
            ("u_seq.state", 5), ("u_seq.wcnt", 1), ("u_seq.ssize", 0), ("u_seq.hsearch", 0),
            ("u_seq.oe", 1),
            ("u_track.c_code", c), ("u_track.centre", c), ("u_track.c_bus", (1 << c) - 1),
            ("u_track.f_bus", f), ("u_track.cs_bus", (1 << c) - 1), ("u_track.fs_bus", f),
            ("u_track.mcode", 0), ("u_track.fresh", 1),
            ("u_lock.last_up", 0), ("u_lock.run", 3), ("u_lock.endcnt", 0), ("u_lock.lock", 1)]


def _unsigned(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise ClosureError(f"{name} is not resolvable: {value}")
    return int(value)


class LoopEnv:
    """One scenario on a running simulator: the model drives ck_div, bb_q, tdc_q, ref_lost and
    rst_n, a register task drives the port on hclk, and the logic's outputs are read 1 ps after
    every ck_div rise. run() returns a JSON-serialisable record of the run."""

    clocks = {}

    def __init__(self, dut, fit, scenario_dict, log=None):
        self.dut = dut
        self.fit = lq_model.load_fit(fit)
        self.scn = scenario_dict
        self.log = log or (lambda text: dut._log.info(text))
        self.done = False

    # ---- registers on hclk
    async def write_reg(self, addr, data):
        """One write: addr, wdata and we set after an hclk fall, taken at the next rise."""
        from cocotb.triggers import FallingEdge
        dut = self.dut
        await FallingEdge(dut.hclk)
        dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
        await FallingEdge(dut.hclk)
        dut.we.value = 0

    async def read_reg(self, addr):
        from cocotb.triggers import FallingEdge, ReadOnly
        await FallingEdge(self.dut.hclk)
        self.dut.addr.value = addr
        await ReadOnly()
        return _unsigned(self.dut.rdata, "rdata")

    async def _writes(self, t0):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        # a write taken before the hclk reset synchroniser lets go (two rises after rst_n) is
        # lost, so no write starts before two hclk periods after the release
        earliest = self.scn["t_release_ns"] * 1e3 + 2 * HCLK_PS + 1
        for t_ns, addr, data in sorted(w for w in self.scn["writes"] if w[0] < self.scn["t_end_ns"]):
            wait = t0 + max(round(t_ns * 1e3), earliest) - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, unit="ps")
            if self.done:
                return
            await self.write_reg(int(addr), int(data))
            self.log(f"{self.scn['name']}: register {addr} <- 0x{int(data):04x} at "
                     f"{(get_sim_time('ps') - t0) / 1e3:.2f} ns")

    def _start_hclk(self):
        from cocotb.clock import Clock
        key = id(self.dut)
        if key not in LoopEnv.clocks:
            LoopEnv.clocks[key] = Clock(self.dut.hclk, HCLK_PS, unit="ps")
            LoopEnv.clocks[key].start()

    async def _watch_bus(self, t0, changes):
        """[t, c, f, cs, fs] at each time step that changes either bus, read once the step has
        settled: a synthesised netlist moves the bits of one step in its own order."""
        from cocotb.triggers import First, ReadOnly
        from cocotb.utils import get_sim_time
        dut = self.dut
        names = ("c", "f", "cs", "fs")
        last = None
        while not self.done:
            await First(*(getattr(dut, name).value_change for name in names))
            await ReadOnly()
            words = [_unsigned(getattr(dut, name), name) for name in names]
            if not self.done and words != last:
                changes.append([get_sim_time("ps") - t0] + words)
                last = words

    def _outputs(self):
        return [_unsigned(getattr(self.dut, name), name) for name in OUTPUTS]

    # ---- the run
    async def run(self):
        import cocotb
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        dut, scn = self.dut, self.scn
        started = time.process_time()

        # reset, on a whole ns
        dut.rst_n.value = 0
        for name in ("bb_q", "tdc_q", "ref_lost", "ck_div", "we", "addr", "wdata"):
            getattr(dut, name).value = 0
        self._start_hclk()
        now = get_sim_time("ps")
        t0 = (int(now) // 1000 + 2) * 1000
        if scn.get("track"):
            # out of reset 1 ns before the start, then the tracking state on top of it
            await Timer(t0 - 1000 - now, unit="ps")
            dut.rst_n.value = 1
            await Timer(1, unit="ps")
            for path, value in track_preset(*scn["track"]):
                handle = dut
                for part in path.split("."):
                    handle = getattr(handle, part)
                handle.value = value
            now = get_sim_time("ps")
        await Timer(t0 - now, unit="ps")
        cocotb.start_soon(self._writes(t0))
        bus_changes = []
        cocotb.start_soon(self._watch_bus(t0, bus_changes))

        edges = lq_model.reference_edges(scn["ref"])
        start = [tuple(w) for w in scn["start_words"]] if scn["start_words"] else None
        model = lq_model.LerkaQuad(self.fit, edges, scn["t_release_ns"] * 1e3, start)
        t_end = scn["t_end_ns"] * 1e3
        await Timer(1, unit="ps")
        c, f, tdc_en, _, _, _, cs, fs = self._outputs()
        rows = []
        while True:
            events = model.advance((c, f), tdc_en, t_limit=t_end, slave_bus=(cs, fs))
            for t, name, value in events:
                wait = t0 + round(t) - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                getattr(dut, name).value = value
            if not events or events[-1][1] != "ck_div" or events[-1][2] != 1:
                break
            await Timer(1, unit="ps")
            values = self._outputs()
            c, f, tdc_en, _, _, _, cs, fs = values
            rows.append([events[-1][0]] + values)
        self.done = True

        ck_m = model.ck_m
        rises = [t for t, lv in ck_m if lv]
        period_end = rises[-1] - rises[-2] if len(rises) > 1 else float("nan")
        record = {
            "name": scn["name"], "t_release_ps": scn["t_release_ns"] * 1e3, "t_end_ps": t_end,
            "rows": rows, "quarter": model.quarter_errors(), "slave_transits": model.slave.transits,
            "pd_rises": model.pd_rises,
            "m4_rises": model.m4_rises(), "pd_samples": model.pd_samples,
            "tdc_words": model.tdc_words,
            "bus_changes": bus_changes, "ref_edges": model.ref_edges,
            "ref_lost": model.ref_lost_changes, "words_end": [list(w) for w in model.line_words()],
            "line_end_ps": model.line_now(True), "period_end_ps": period_end,
            "loads": {seg.name: seg.loads for seg in model.segments},
            "cpu_s": time.process_time() - started,
        }
        self.log(f"{scn['name']}: {len(rows)} ck_div cycles, line {record['line_end_ps']:.1f} ps "
                 f"against a period of {period_end:.1f} ps")
        return record


async def run_job(dut, job):
    """Every scenario of a job in one simulator process."""
    results = []
    for scn in job["scenarios"]:
        dut._log.info(f"scenario {scn['name']}")
        results.append(await LoopEnv(dut, job["fit"], scn).run())
    return results


try:
    import cocotb as _cocotb

    @_cocotb.test()
    async def closure_job(dut):
        job_path = os.environ.get(JOB_ENV)
        if not job_path:
            raise ClosureError(f"{JOB_ENV} is not set")
        job = json.loads(Path(job_path).read_text())
        results = await run_job(dut, job)
        Path(job["results"]).write_text(json.dumps(results))
except ImportError:
    pass


def run_scenarios(fit, scenarios, build_dir, parameters=None, rtl_dir=None, verbose=False,
                  extra_sources=(), build_args=(), plusargs=(), runner=None):
    """Build lq_logic (rtl/*.sv, default parameters unless given) in build_dir and run every
    scenario in one Icarus process; returns one record a scenario (LoopEnv.run). Bench-side
    sources (a second root module), build arguments, plusargs and another Icarus runner can be
    given."""
    from cocotb_tools.runner import get_runner
    raw = fit if isinstance(fit, dict) else json.loads(Path(fit).read_text())
    lq_model.check_fit(raw)
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl_dir or ROOT / "rtl").glob("lq_*.sv"))
    if not sources:
        raise ClosureError("no rtl/lq_*.sv sources")
    results_path = build_dir / "closure_results.json"
    results_path.unlink(missing_ok=True)
    job_path = build_dir / "closure_job.json"
    job_path.write_text(json.dumps({"fit": raw, "scenarios": scenarios, "results": str(results_path)}))

    runner = runner or get_runner("icarus")
    log = build_dir / "closure.log"
    runner.build(sources=sources + [Path(p) for p in extra_sources], hdl_toplevel="lq_logic",
                 build_dir=build_dir / "sim", build_args=list(build_args),
                 parameters=parameters or {}, always=True, timescale=("1ps", "1ps"),
                 log_file=build_dir / "build.log")
    runner.test(test_module="model.closure", hdl_toplevel="lq_logic", build_dir=build_dir / "sim",
                test_dir=build_dir, extra_env={JOB_ENV: str(job_path)}, plusargs=list(plusargs),
                results_xml=str(build_dir / "results.xml"), log_file=log, seed=1)
    if not results_path.exists():
        tail = log.read_text().splitlines()[-20:] if log.exists() else []
        raise ClosureError("the closure run wrote no results:\n" + "\n".join(tail))
    results = json.loads(results_path.read_text())
    if len(results) != len(scenarios):
        raise ClosureError(f"{len(results)} results for {len(scenarios)} scenarios")
    return results
