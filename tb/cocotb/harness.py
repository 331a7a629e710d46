"""Clocking, plant coupling and register port of the cocotb logic bench."""
import os

import cocotb
from cocotb.triggers import Event, Timer
from cocotb.utils import get_sim_time

import analysis

FS = 1e-15
PERIOD = 4_000_000            # fs
HALF = PERIOD // 2
AFTER_EDGE = 10_000           # codes read 10 ps after each clk_ref edge
STATE_LEAD = 100_000          # s settles 100 ps before the reference edge
CONVERT_DELAY = 1_200_000     # qc, qf valid after the reference edge

TRACE = open(os.environ["LOGIC_BENCH_TRACE"], "w") if os.environ.get("LOGIC_BENCH_TRACE") else None

CTRL, STATUS, BAND, GAIN, TRIM, PHASE = 0, 1, 2, 7, 12, 13

PLANT_CODES = ("coarse", "fine_count", "m", "g", "cal", "dco_en", "div_rst_n", "bias_en")
CODE_PINS = ("coarse", "m", "g", "cal", "bias_en", "bias_byp", "dco_en", "div_rst_n")
RAMP_STATE = 5                # sequencer state of the gain ramp
RAMP_READ_TIMER = 14
FLAG_PINS = ("sel", "lor", "mux_rst_n", "locked", "cal_done", "cal_fail")
WATCHED = ("sel", "m", "coarse", "lor", "locked", "mux_rst_n", "cal_done", "cal_fail", "div_rst_n", "dco_en")


def ctrl_word(enable=1, select=2, bypass=0, recalibrate=0, preset=0, hold=0):
    return enable | select << 1 | bypass << 4 | recalibrate << 5 | preset << 6 | hold << 7


class Bench:
    """One case: the DUT, a plant and the clocks that join them."""

    opened = []                           # every bench of the running case

    def __init__(self, dut, plant):
        Bench.opened.append(self)
        self.dut = dut
        self.plant = plant
        self.origin = get_sim_time("step")
        self.records = []                 # one a reference cycle, stopped cycles too
        self.changes = []                 # (time_s, pin, value) of the watched pins
        self.bubbles = 0                  # fine words that were not thermometer codes
        self.reference_stop = None        # level the reference sticks at, or None
        self.first_missing = None         # time_s of the first missing reference edge
        self.state_override = None
        self.divider_override = None      # synthetic clk_div frequency in Hz
        self.port_busy = False
        self.status = 0
        self.ramp_slopes = {}             # ratio index: (weighted slope sum, word step in sixteenths)
        self._tick = Event()
        self._closed = Event()
        self._running = True
        self._applied = None
        self._rising_edges = []
        self._next_synthetic = None

    # TIME

    def now(self):
        return (get_sim_time("step") - self.origin) * FS

    def _at(self, time_s):
        return self.origin + round(time_s / FS)

    async def _until(self, step):
        wait = step - get_sim_time("step")
        if wait > 0:
            await Timer(wait, "step")

    # START AND RESET

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.qc.value = 0
        dut.qf.value = 0
        dut.s.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.we.value = 0
        await Timer(1000, "step")
        cocotb.start_soon(self._clocking())
        for pin in WATCHED:
            cocotb.start_soon(self._watch(pin))
        await self.cycles(reset_cycles)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def close(self):
        """Stop the clocks at the end of a cycle, leaving the DUT to the next bench."""
        self._running = False
        await self._closed.wait()

    # CLOCKING

    def _read_codes(self):
        dut = self.dut
        codes = {pin: int(getattr(dut, pin).value) for pin in CODE_PINS}
        try:
            codes["fine_count"] = analysis.thermometer_count(int(dut.fine.value))
        except analysis.BenchError:
            self.bubbles += 1
            codes["fine_count"] = bin(int(dut.fine.value)).count("1")
        return codes

    def _apply_codes(self, time_s):
        codes = self._read_codes()
        if codes != self._applied:
            applied = {key: codes[key] for key in PLANT_CODES}
            # The modulus reads 0 in reset, which the divider never holds.
            if not 6 <= applied["m"] <= 10:
                del applied["m"]
            self.plant.apply(time_s, applied)
            self._applied = codes
        return codes

    def drift(self, supply_frac, temperature_c):
        """Move the plant's supply and temperature from now on."""
        self.plant.drift(supply_frac, temperature_c, time_s=self.now())

    def _divider_edges(self, start, end):
        if self.divider_override is None:
            self._next_synthetic = None
            return self.plant.advance(start, end)
        self.plant.advance(start, end)
        half = 0.5 / self.divider_override
        if self._next_synthetic is None:
            self._next_synthetic = (start + half, 1)
        edges = []
        while self._next_synthetic[0] < end:
            edges.append(self._next_synthetic)
            time, level = self._next_synthetic
            self._next_synthetic = (time + half, 1 - level)
        return edges

    async def _clocking(self):
        dut = self.dut
        edge = 0
        pending_convert = None
        reference_level = 0
        while self._running:
            start = self.now()
            self._apply_codes(start)
            edge += 1
            edge_step = self.origin + edge * HALF
            end = (edge_step + AFTER_EDGE - self.origin) * FS
            rising = edge % 2 == 0
            edges = self._divider_edges(start, end)
            self._rising_edges += [time for time, level in edges if level]
            events = [(self._at(time), 0, "div", level) for time, level in edges]
            if rising:
                state = self.plant.state_at((edge_step - self.origin) * FS)
                if self.state_override is not None:
                    state = self.state_override
                events.append((edge_step - STATE_LEAD, 1, "s", state))
            if pending_convert is not None:
                events.append((self._at(pending_convert[0]) + CONVERT_DELAY, 2, "convert", pending_convert))
                pending_convert = None
            events.append((edge_step, 3, "ref", int(rising)))
            events.sort(key=lambda event: (event[0], event[1]))

            for step, _, kind, value in events:
                await self._until(step)
                if kind == "div":
                    dut.clk_div.value = value
                elif kind == "s":
                    dut.s.value = value
                elif kind == "convert":
                    self._convert(value)
                elif self.reference_stop is None or (reference_level != self.reference_stop
                                                     and value == self.reference_stop):
                    dut.clk_ref.value = value
                    reference_level = value
                    if rising:
                        pending_convert = (self.now(), len(self.records))
                elif self.first_missing is None:
                    self.first_missing = self.now()

            await self._until(edge_step + AFTER_EDGE)
            if rising:
                self._record((edge_step - self.origin) * FS, pending_convert is not None)
        self._closed.set()

    def _convert(self, pending):
        reference_time, index = pending
        codes = self._applied
        qc, qf = self.plant.convert(reference_time, codes["cal"], codes["g"])
        self.dut.qc.value = int(qc)
        self.dut.qf.value = int(qf)
        self._rising_edges = [time for time in self._rising_edges if time > reference_time - PERIOD * FS]
        try:
            self.records[index]["phase_ps"] = analysis.feedback_error(reference_time, self._rising_edges) * 1e12
        except analysis.BenchError:
            pass

    def _record(self, time, reference_ran):
        dut = self.dut
        codes = self._read_codes()
        record = dict(codes)
        for pin in FLAG_PINS:
            record[pin] = int(getattr(dut, pin).value)
        # STATUS comes through the clk_ref domain and freezes with the
        # reference, so the flags are taken from the pins and only the
        # state, the ratio in work and on_bypass from the register.
        if not self.port_busy:
            self.status = int(dut.rdata.value)
        status = analysis.status_fields(self.status)
        record.update({name: status[name] for name in ("state", "ratio", "on_bypass")})
        record["time"] = time
        record["reference"] = reference_ran
        self._read_ramp()
        record["phase_ps"] = None
        record["index"] = len(self.records)
        self.records.append(record)
        if TRACE:
            TRACE.write(f"{record['index']} st {record['state']} r {record['ratio']} c {record['coarse']} "
                        f"f {record['fine_count']} ce {dut.extension.count_error.value.to_signed()} "
                        f"ph {dut.filter_phase.value.to_signed()} int {int(dut.integral.value) / 4096:.2f} "
                        f"g {int(dut.gear.value)} lk {record['locked']} pos {dut.extension.sampled_position.value.to_signed()} "
                        f"cyc {int(dut.extension.cycles.value)} lead {dut.extension.lead.value.to_signed()} "
                        f"anc {int(dut.extension.anchored.value)} s {int(dut.s.value):05b}\n")
        tick, self._tick = self._tick, Event()
        tick.set()

    def _read_ramp(self):
        # The gain registers hold only the rounded codes, so the slope sum and
        # word step behind them are taken from the sequencer on the cycle after
        # the ramp's last reading, when the divider is loaded with them.
        control = self.dut.control
        if int(control.state.value) != RAMP_STATE or int(control.timer.value) != RAMP_READ_TIMER:
            return
        slope_sum = int(control.divisor.value) >> 8
        step = (int(control.ramp_plus.value) - int(control.ramp_minus.value)) >> 8
        self.ramp_slopes[int(control.work.value)] = (slope_sum, step)

    async def _watch(self, pin):
        signal = getattr(self.dut, pin)
        while self._running:
            await signal.value_change
            self.changes.append((self.now(), pin, int(signal.value)))

    # WAITING

    async def cycle(self):
        await self._tick.wait()
        return self.records[-1]

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()
        return self.records[-1]

    async def until(self, condition, limit):
        """Cycles until condition(record) holds, or None after limit cycles."""
        for elapsed in range(1, limit + 1):
            record = await self.cycle()
            if condition(record):
                return elapsed
        return None

    # REGISTER PORT

    async def write(self, address, data):
        """Write on the next rising edge and return that cycle's record."""
        self.port_busy = True
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.we.value = 1
        record = await self.cycle()
        self.dut.we.value = 0
        self.dut.addr.value = STATUS
        self.port_busy = False
        return record

    async def read(self, address):
        self.port_busy = True
        self.dut.addr.value = address
        await Timer(1000, "step")
        value = int(self.dut.rdata.value)
        self.dut.addr.value = STATUS
        await Timer(1000, "step")
        self.port_busy = False
        return value

    async def read_all(self):
        return [await self.read(address) for address in range(16)]

    # REFERENCE

    def stop_reference(self, level):
        self.first_missing = None
        self.reference_stop = level

    def restart_reference(self):
        self.reference_stop = None

    # QUERIES

    def changes_of(self, pin, start=0.0):
        return [(time, value) for time, name, value in self.changes if name == pin and time >= start]

    def edge_count(self, time):
        """Reference cycles from the bench's start to a time."""
        return round(time / (PERIOD * FS))


# RESULTS

class Case:
    """Checks of one case, written to the record file when the case ends."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.misses = []
        self.notes = []
        self.details = []
        self.figures = {}

    def check(self, condition, miss):
        if not condition:
            self.misses.append(miss)
            self.log.error("%s: %s", self.name, miss)
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def figure(self, name, value):
        self.figures[name] = value

    def detail(self, text):
        self.details.append(text)
        self.log.info("%s: %s", self.name, text)

    def finish(self):
        passed = not self.misses
        reason = "; ".join(self.misses[:3]) if self.misses else ", ".join(self.notes) or "all checks met"
        if len(self.misses) > 3:
            reason += f"; {len(self.misses) - 3} more misses"
        path = os.environ.get("LOGIC_BENCH_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(analysis.result_record(self.name, passed, reason, self.details, self.figures) + "\n")
        assert passed, reason
