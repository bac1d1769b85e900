import copy
import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, ReadOnly, Timer

from ammolite.model import Analog, Parameters

CONTROLS = ("band", "inj_en", "ftl_en", "preset", "nsel", "div_rst", "pre_rst")
RECORDED = ("state", "fail", "locked", "alarm", "ref_lost") + CONTROLS

# the model runs this far ahead of the RTL, and is rewound when a control changes inside it
CHUNK_PS = 2_000_000

HALF_PERIOD_PS = 5_000
REGISTER_SLOT_PS = 20_000

KINDS = {"write", "read", "reset", "reference_on", "prescaler_stopped", "forced_frequency"}
TIMING = {"at", "after", "delay", "mark"}
PINS = ("locked", "fail", "alarm", "ref_lost")


def seconds(ps):
    # exact for the 10 ns grid, so that the model's reference edges fall on the same float times
    return ps / 1e12


def picoseconds(time):
    return round(time * 1e12)


def falling_edge_after(ps):
    """First falling-edge time of clk_ref at or after ps, where register inputs may change."""
    period = 2 * HALF_PERIOD_PS
    return (ps - HALF_PERIOD_PS + period - 1) // period * period + HALF_PERIOD_PS


class Run:
    def __init__(self, dut, scenario):
        self.dut = dut
        self.scenario = scenario
        self.analog = Analog(Parameters.from_dict(scenario["parameters"]), seed=scenario.get("seed", 0))
        self.analog.reference_on = bool(scenario.get("reference_at_start", True))
        self.end = picoseconds(scenario["duration"])
        self.stops = {event: picoseconds(delay) for event, delay in scenario.get("stop_after", {}).items()}
        for event in list(self.stops) + [action["after"] for action in scenario.get("actions", []) if "after" in action]:
            if event.split("#")[0] not in PINS:
                raise ValueError(f"no status pin {event!r} to wait for")
        self.actions = []
        self.waiting = []
        for action in scenario.get("actions", []):
            if len(KINDS & set(action)) != 1 or set(action) - KINDS - TIMING or ("at" in action) == ("after" in action):
                raise ValueError(f"action {action} needs one of {sorted(KINDS)} and either at or after")
            if "after" in action:
                self.waiting.append(action)
            else:
                self._schedule(picoseconds(action["at"]), action)
        self.now = 0
        self.controls = None
        self.snapshot = None
        self.chunk_end = 0
        self.edges = []
        self.driven = 0
        self.toggle = 0
        self.last_edge = -1
        self.seen = None
        self.levels = {}
        self.record = dict(events=[], windows=[], inj_en_changes=[], marks=[], reads=[], edges=0, end=None)
        self.first = {}
        self.rises = {}

    def _schedule(self, ps, action):
        if "write" in action or "read" in action:
            ps = falling_edge_after(ps)
            while any(time == ps for time, _, _ in self.actions):
                ps += REGISTER_SLOT_PS
            self.actions.append((ps, 0, action))
            ending = {"write_end": True} if "write" in action else {"read_end": action["read"]}
            self.actions.append((ps + 2 * HALF_PERIOD_PS, 1, ending))
        else:
            self.actions.append((ps, 0, action))
        self.actions.sort(key=lambda item: (item[0], item[1]))

    # signals

    def read(self):
        return {name: int(getattr(self.dut, name).value) for name in RECORDED}

    def observe(self):
        levels = self.read()
        for name in RECORDED:
            if levels[name] != self.levels.get(name):
                self.record["events"].append([seconds(self.now), name, levels[name]])
                if name == "inj_en" and name in self.levels:
                    self.record["inj_en_changes"].append([seconds(self.now), int(self.dut.clk_ref.value)])
                if levels[name] and name in ("locked", "fail", "alarm", "ref_lost") and name in self.levels:
                    self.rises[name] = self.rises.get(name, 0) + 1
                    self.first.setdefault(name, self.now)
                    self._trigger(name, self.rises[name])
        if int(self.dut.window_event.value) and not self.levels.get("window_event"):
            self.record["windows"].append([seconds(self.now), int(self.dut.window_count.value),
                                           int(self.dut.window_missing.value), levels["state"], levels["band"]])
        levels["window_event"] = int(self.dut.window_event.value)
        self.levels = levels
        return {name: levels[name] for name in CONTROLS}

    def _trigger(self, event, count):
        """Start what waits for this rise of a status pin: NAME waits for the first, NAME#2 for the second."""
        names = (event, f"{event}#{count}") if count == 1 else (f"{event}#{count}",)
        for action in [action for action in self.waiting if action["after"] in names]:
            self.waiting.remove(action)
            self._schedule(self.now + picoseconds(action.get("delay", 0.0)), action)
        for name in names:
            if name in self.stops:
                self.end = min(self.end, self.now + self.stops[name])

    # model

    def start_chunk(self):
        self.snapshot = copy.deepcopy(self.analog)
        self.chunk_end = self.now + CHUNK_PS
        edges = self.analog.advance(seconds(self.chunk_end), self.controls)
        self.edges = [picoseconds(time) for time in edges]
        self.driven = 0

    def rewind(self):
        """Bring the model to now under the controls that held so far, dropping its run beyond now."""
        self.analog = self.snapshot
        for time in self.analog.advance(seconds(self.now), self.controls):
            if picoseconds(time) > self.last_edge:
                self.pulse(picoseconds(time))
        self.edges = []
        self.driven = 0

    def pulse(self, ps):
        self.toggle ^= 1
        self.dut.pre_toggle.value = self.toggle
        self.last_edge = ps
        self.record["edges"] += 1

    def changed(self):
        self.seen = int(self.dut.observed.value)
        controls = self.observe()
        if controls != self.controls:
            self.rewind()
            self.controls = controls
            self.start_chunk()

    # actions

    def act(self, action):
        dut = self.dut
        if "write" in action:
            address, value = action["write"]
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_we.value = 1
        elif "write_end" in action:
            dut.reg_we.value = 0
        elif "read" in action:
            dut.reg_addr.value = action["read"]
        elif "read_end" in action:
            self.record["reads"].append([seconds(self.now), action["read_end"], int(dut.reg_rdata.value)])
        elif "reset" in action:
            dut.rst_n.value = 0 if action["reset"] else 1
        else:
            self.rewind()
            if "reference_on" in action:
                dut.ref_on.value = 1 if action["reference_on"] else 0
                self.analog.reference_on = bool(action["reference_on"])
            if "prescaler_stopped" in action:
                self.analog.prescaler_stopped = bool(action["prescaler_stopped"])
            if "forced_frequency" in action:
                self.analog.forced_frequency = action["forced_frequency"]
            self.start_chunk()
        if "mark" in action:
            self.record["marks"].append([seconds(self.now), action["mark"]])

    async def main(self):
        dut = self.dut
        dut.ref_on.value = 1 if self.scenario.get("reference_at_start", True) else 0
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await ReadOnly()
        self.now = get_sim_time("ps")
        self.seen = int(dut.observed.value)
        self.controls = self.observe()
        self._schedule(picoseconds(self.scenario.get("release", 100e-9)), {"reset": False, "mark": "release"})
        self.start_chunk()

        while self.now < self.end:
            wake = min(self.end, self.chunk_end)
            if self.driven < len(self.edges):
                wake = min(wake, self.edges[self.driven])
            if self.actions:
                wake = min(wake, self.actions[0][0])
            if wake > self.now:
                fired = await First(Timer(wake - self.now, unit="ps"), dut.observed.value_change)
                self.now = get_sim_time("ps")
                if not isinstance(fired, Timer):
                    self.changed()
                    continue
                # a change in the same time step as the timer, before it, raises no trigger
                if int(dut.observed.value) != self.seen:
                    self.changed()
                    continue

            while self.driven < len(self.edges) and self.edges[self.driven] <= self.now:
                self.pulse(self.edges[self.driven])
                self.driven += 1
            while self.actions and self.actions[0][0] <= self.now:
                _, _, action = self.actions.pop(0)
                self.act(action)
            if self.now >= self.chunk_end:
                self.start_chunk()

        self.record["end"] = seconds(self.now)
        self.record["final"] = dict(self.levels)
        self.record["vctrl"] = self.analog.vctrl
        self.record["frequency"] = self.analog.frequency
        self.record["first"] = {name: seconds(ps) for name, ps in self.first.items()}


@cocotb.test()
async def scenario(dut):
    description = json.loads(Path(os.environ["AMMOLITE_SCENARIO"]).read_text())
    run = Run(dut, description)
    await run.main()
    Path(os.environ["AMMOLITE_RESULTS"]).write_text(json.dumps(run.record))
