import json
import os
import pathlib

from cocotb.triggers import FallingEdge, Timer

from plant import REF_PS, REF_RISE_PS, Controls

SYNC_CYCLES = 3          # the DIV count reaches the ref domain through a Gray pair and a register


def rise_ps(edge):
    """Time of the reference's rising edge EDGE (edge 0 at 5 ns)."""
    return REF_RISE_PS + REF_PS * edge


def results_path():
    return pathlib.Path(os.environ.get("LOGIC_RESULTS", "build/logic/results.jsonl"))


class Bench:
    """Drives the harness one reference cycle a step: reads the logic's outputs at the falling
    edge, advances the plant and plans the next DIV edges. Cycle k sees the outputs registered
    at rising edge k."""

    def __init__(self, dut, plant, case):
        self.dut = dut
        self.plant = plant
        self.case = case
        self.cycle = -1
        self.now = None
        self.trace = []              # (cycle, Controls) whenever the outputs change
        self.hooks = []
        self.checks = 0
        self.failures = []
        self.unknown_cycles = 0
        self._falling = FallingEdge(dut.ref_clk)
        self._settle = Timer(1, "ns")
        self._observed = dut.observed
        self._stimulus = dut.stimulus
        self._word = None

    # ------------------------------------------------------------------ STEPPING
    async def step(self):
        await self._falling
        self.cycle += 1
        try:
            word = self._observed.value.to_unsigned()
        except ValueError:
            self.unknown_cycles += 1
            word = self._word if self._word is not None else 0
        if word != self._word:
            self.now = Controls(word)
            self.trace.append((self.cycle, self.now))
            self._word = word
        self._stimulus.value = self.plant.step(self.now)
        for hook in self.hooks:
            hook(self)

    async def run(self, cycles, until=None):
        """Step up to CYCLES cycles; stop early once UNTIL(bench) holds. True if it held."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return until is None

    async def reset(self, low_cycles=4):
        self.dut.rstb.value = 0
        self.dut.we.value = 0
        self.dut.addr.value = 0
        self.dut.wdata.value = 0
        await self.run(low_cycles)
        self.dut.rstb.value = 1

    # ------------------------------------------------------------------ REGISTER PORT
    async def write(self, addr, value):
        self.dut.addr.value = addr
        self.dut.wdata.value = value & 0xFFFF
        self.dut.we.value = 1
        await self.step()
        self.dut.we.value = 0
        self.dut.addr.value = 0

    async def read(self, addr):
        """The register's value in the cycle ADDR is set, as the port's reader samples it before
        the rising edge that clears a sticky bit."""
        self.dut.addr.value = addr
        await self._settle
        value = self.dut.rdata.value.to_unsigned()
        await self.step()
        self.dut.addr.value = 0
        return value

    # ------------------------------------------------------------------ CHECKS
    def check(self, ok, text):
        self.checks += 1
        if not ok:
            self.failures.append(text)
            self.dut._log.error("FAIL %s: %s", self.case, text)
        return ok

    def finish(self, detail=""):
        """Record the case's checks; a failed check also fails the cocotb test."""
        self.check(self.unknown_cycles == 0, f"{self.unknown_cycles} cycles with an unknown output")
        record = {"case": self.case, "checks": self.checks, "failures": len(self.failures),
                  "detail": "; ".join(self.failures[:3]) if self.failures else detail,
                  "cycles": self.cycle + 1}
        path = results_path()
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        assert not self.failures, f"{len(self.failures)} failed checks: {self.failures[:3]}"
