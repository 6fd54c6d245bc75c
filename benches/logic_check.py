"""Checks of the logic bench: the trace of sar_cal around the model against the model's own transfer."""

import math
from dataclasses import dataclass, field

CODES = 128
STEPS = 7
DONE_EDGE = 36

# Decision noise is counted to five sigmas, so that the 84 decisions of a run have about a
# 1 in 20,000 chance of a false miss.
SIGMAS = 5.0

# A delayed netlist may move an edge by a little, and zero-delay RTL moves it by nothing.
EDGE_TOLERANCE_NS = 1.0

BOLTZMANN = 1.380649e-23

# The model has no boost, so the bench stands in for it with this source offset while the
# boost is high. It is about the offset left at the source when a 30 mV offset trimmed with the
# boost off meets the boost on, and it moves a search by about five codes.
BOOST_SHIFT_MV = 3.0

# CSEN may toggle after these rising edges, counted from the release, which is up to the
# bit-0 strobe.
TOGGLE_EDGES = range(1, DONE_EDGE)

TRACE_KINDS = {"case", "clk", "reset", "cmp", "trim", "done", "half", "strobe", "csen", "csen_on",
               "boost", "residual", "end"}


class CheckError(Exception):
    pass


# Parameters

def read_parameters(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CheckError(f"parameter line {number} is not 'name value': {line}")
        try:
            value = float(fields[1])
        except ValueError:
            raise CheckError(f"parameter {fields[0]} is not a number: {fields[1]}") from None
        if not math.isfinite(value):
            raise CheckError(f"parameter {fields[0]} is not finite")
        values[fields[0]] = value
    return values


@dataclass
class Channel:
    """What the checks need from the model's parameters.

    Voltages are in mV at the output (OUTP - OUTN) unless a name says otherwise. The trim
    table holds the output's offset over 10 at each code, as the model takes it.
    """
    trim_mv: list
    gain: float
    comparator_offset_mv: float
    comparator_noise_mv: float
    noise_out_mv: float
    half_share: float
    dac_step_mv: float
    tau_s: float
    f3db_hz: float = 0.0

    def output_mv(self, offset_mv, code):
        """Output for a source offset in mV with the half element on XN."""
        return self.gain * offset_mv + 10.0 * self.trim_mv[code]

    def margin_mv(self, offset_mv, code):
        """What the comparator compares with zero, before its noise."""
        return self.output_mv(offset_mv, code) - self.comparator_offset_mv

    def step_mv(self, code):
        return 10.0 * (self.trim_mv[code] - self.trim_mv[code + 1])

    @property
    def half_mv(self):
        """Output change when the half element moves to XP."""
        return -10.0 * self.half_share * self.dac_step_mv

    @property
    def sigma_mv(self):
        """Decision noise: the comparator's own and the channel's output noise."""
        return math.hypot(self.comparator_noise_mv, self.noise_out_mv)


def channel_from(values):
    def need(name):
        if name not in values:
            raise CheckError(f"parameter {name} is missing")
        return values[name]

    trim_mv = [need(f"trim_mv_{code:03d}") for code in range(CODES)]
    network = Network(need("rs_ohm"), need("r1_ohm"), need("r2_ohm"), need("cf_f"), need("cin_f"),
                      need("a0"), need("wu_hz"), need("p2_hz"))
    gain = abs(network.source(0.0))
    f3db = network.corner()
    noise_on = need("noise_on") != 0
    noise_out = 0.0
    if noise_on:
        noise_out = network.output_noise_v(need("temp_c"), need("ota_white_nv"),
                                           need("ota_flicker_nv_1hz"),
                                           0.5e9 / need("step_ns")) * 1e3
    return Channel(
        trim_mv=trim_mv,
        gain=gain,
        comparator_offset_mv=need("cmp_offset_mv"),
        comparator_noise_mv=need("cmp_noise_mv") if noise_on else 0.0,
        noise_out_mv=noise_out,
        half_share=need("half_share"),
        dac_step_mv=need("dac_step_mv"),
        tau_s=1.0 / (2 * math.pi * f3db),
        f3db_hz=f3db,
    )


@dataclass
class Network:
    """The channel's differential half circuit, as the model integrates it.

    The source and R1 feed the summing node, which carries Cin and returns through R2 and Cf
    from the output. The OTA has its dc gain, a first pole at wu / a0 and a second pole.
    """
    rs: float
    r1: float
    r2: float
    cf: float
    cin: float
    a0: float
    wu_hz: float
    p2_hz: float

    def _denominator(self, frequency):
        s = 2j * math.pi * frequency
        amplifier = self.a0 / ((1 + s * self.a0 / (2 * math.pi * self.wu_hz))
                               * (1 + s / (2 * math.pi * self.p2_hz)))
        feedback = 1 / self.r2 + s * self.cf
        node = 1 / (self.rs + self.r1) + feedback + s * self.cin
        return feedback + node / amplifier, node

    def source(self, frequency):
        """Output over the source difference."""
        denominator, _ = self._denominator(frequency)
        return (1 / (self.rs + self.r1)) / denominator

    def ota_input(self, frequency):
        """Output over a voltage at the OTA's input."""
        denominator, node = self._denominator(frequency)
        return node / denominator

    def node_current(self, frequency):
        """Output over a current into the summing node."""
        denominator, _ = self._denominator(frequency)
        return 1 / denominator

    def corner(self):
        gain = abs(self.source(0.0))
        low, high = 1e3, 1e9
        if abs(self.source(low)) < gain / math.sqrt(2) or abs(self.source(high)) > gain / math.sqrt(2):
            raise CheckError("the network's corner is not between 1 kHz and 1 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.source(middle)) > gain / math.sqrt(2):
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def output_noise_v(self, temp_c, white_nv, flicker_nv_1hz, stop_hz):
        """Rms output noise from 1 Hz to stop_hz, from the model's noise sources.

        The comparator samples the output at an instant, so the whole band counts and not only
        the 250 kHz of the specification. Above the corner the OTA's noise still sees the
        summing node's Cin, so its share runs on towards the loop's crossover.
        """
        kelvin = temp_c + 273.15
        series = 4 * BOLTZMANN * kelvin * 2 * (self.rs + self.r1)
        current = 4 * BOLTZMANN * kelvin * 2 / self.r2
        points = 4000
        total = 0.0
        last = None
        for point in range(points + 1):
            frequency = stop_hz ** (point / points)
            ota = (white_nv * 1e-9) ** 2 + (flicker_nv_1hz * 1e-9) ** 2 / frequency
            density = (series * abs(self.source(frequency)) ** 2
                       + ota * abs(self.ota_input(frequency)) ** 2
                       + current * abs(self.node_current(frequency)) ** 2)
            if last is not None:
                total += (density + last[1]) / 2 * (frequency - last[0])
            last = (frequency, density)
        return math.sqrt(total)


# Trace

@dataclass
class Case:
    """One search of the trace.

    offset_mv is the source offset with the boost off, csen_level the level of CSEN at the
    release, and toggles the rising edges after which CSEN toggles before DONE.
    """
    index: int
    offset_mv: float
    abort_edges: int
    csen_level: int
    toggles: tuple
    start_ns: float
    events: list = field(default_factory=list)
    residual_v: float = None
    ended: bool = False


def read_trace(text):
    cases = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in TRACE_KINDS or len(fields) < 3:
            raise CheckError(f"trace line {number} unreadable: {line}")
        try:
            time = float(fields[1])
            if kind == "case":
                if len(fields) != 7 or fields[5] not in ("0", "1"):
                    raise ValueError
                cases.append(Case(int(fields[2]), float(fields[3]), int(fields[4]),
                                  int(fields[5]), toggle_edges(int(fields[6], 16)), time))
                continue
            if not cases:
                raise CheckError(f"trace line {number} comes before the first case: {line}")
            case = cases[-1]
            if case.ended:
                continue
            if kind == "end":
                case.ended = True
            elif kind == "residual":
                case.residual_v = float(fields[2])
            elif kind == "strobe":
                case.events.append((time, kind, _level(fields[2]), float(fields[3])))
            elif kind == "trim":
                case.events.append((time, kind, int(fields[2]), None))
            else:
                case.events.append((time, kind, _level(fields[2]), None))
        except ValueError:
            raise CheckError(f"trace line {number} unreadable: {line}") from None
    for case in cases:
        if not case.ended or case.residual_v is None:
            raise CheckError(f"case {case.index} did not finish in the trace")
    return cases


def _level(text):
    if text in ("0", "1"):
        return int(text)
    if text in ("x", "z"):
        return None
    raise ValueError(text)


def toggle_mask(edges):
    """Bit k set for a toggle after rising edge k, as the bench reads it."""
    mask = 0
    for edge in edges:
        if edge not in TOGGLE_EDGES:
            raise CheckError(f"CSEN cannot toggle after edge {edge}, only after 1 to {DONE_EDGE - 1}")
        mask |= 1 << edge
    return mask


def toggle_edges(mask):
    edges = tuple(edge for edge in range(mask.bit_length()) if mask >> edge & 1)
    if any(edge not in TOGGLE_EDGES for edge in edges):
        raise ValueError(f"toggle mask {mask:x}")
    return edges


# Expected code

def decision_windows(channel, changes, strobe_times):
    """Settling left at the output at each strobe, from earlier steps of the input or code.

    The channel is taken as one pole at its -3 dB corner, so a change of size d leaves
    d * exp(-t / tau) after t.
    """
    windows = []
    for strobe_time in strobe_times:
        left = sum(abs(size) * math.exp(-(strobe_time - time) * 1e-9 / channel.tau_s)
                   for time, size in changes if time <= strobe_time)
        windows.append(left)
    return windows


def expected_codes(channel, offset_mv, history, step_times, strobe_times):
    """Every final code that the model's transfer allows, with the noise and settling windows.

    history holds (time, output step in mV) of the input and code changes before the search, and
    step_times the times at which steps 1 to 6 set their trial code. A decision whose margin
    lies within its window may go either way, so both branches are followed.
    """
    noise = SIGMAS * channel.sigma_mv
    finals = set()

    def search(step, decided, previous_trial, changes):
        trial = decided | (1 << (6 - step))
        if step > 0:
            size = 10.0 * (channel.trim_mv[trial] - channel.trim_mv[previous_trial])
            changes = changes + [(step_times[step - 1], size)]
        window = noise + decision_windows(channel, changes, [strobe_times[step]])[0]
        margin = channel.margin_mv(offset_mv, trial)
        outcomes = []
        if margin > -window:
            outcomes.append(trial)
        if margin < window:
            outcomes.append(decided)
        for result in outcomes:
            if step == STEPS - 1:
                finals.add(result)
            else:
                search(step + 1, result, trial, changes)

    search(0, 0, 64, list(history))
    return finals


def nominal_code(channel, offset_mv):
    code = 0
    for bit in range(6, -1, -1):
        trial = code | (1 << bit)
        if channel.margin_mv(offset_mv, trial) > 0:
            code = trial
    return code


# Checks of one case

@dataclass
class Result:
    checks: int = 0
    failures: int = 0
    messages: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            self.messages.append(message)


def _times(events, kind, level, after):
    return [time for time, name, value, _ in events if name == kind and value == level and time > after]


def _near(time, edge):
    return time is not None and edge <= time <= edge + EDGE_TOLERANCE_NS


def _level_at(events, kind, time):
    """Last level of a signal at or before time, None if the trace has none."""
    level = None
    for when, name, value, _ in events:
        if name == kind and when <= time:
            level = value
    return level


def _changes(events, kind, level, after):
    """(time, level) of each change of a signal after a time at which it was at level."""
    changes = []
    for time, name, value, _ in events:
        if name == kind and time > after and value != level:
            changes.append((time, value))
            level = value
    return changes


def _steps_text(changes):
    return ", ".join(f"{level} at {time:.3f}" for time, level in changes) or "none"


def _groups(events):
    """Events grouped by time, since a state is only settled once its time step is over."""
    groups = []
    for event in events:
        if groups and groups[-1][0][0] == event[0]:
            groups[-1].append(event)
        else:
            groups.append([event])
    return groups


def check_case(channel, case, previous_offset_mv, previous_code, result, previous_case=None):
    label = f"case {case.index} ({case.offset_mv:+.3f} mV)"
    events = case.events
    releases = _times(events, "reset", 1, -math.inf)
    asserts = _times(events, "reset", 0, case.start_ns)
    result.check(len(releases) == (2 if case.abort_edges else 1),
                 f"{label}: {len(releases)} reset releases")
    if not releases:
        return previous_code
    release = releases[-1]

    rising = _times(events, "clk", 1, release)
    falling = _times(events, "clk", 0, release)
    if len(rising) < DONE_EDGE + 1 or len(falling) < DONE_EDGE:
        raise CheckError(f"{label}: the trace holds {len(rising)} rising edges after the release")

    def falling_after(time):
        return next(edge for edge in falling if edge > time)

    # DONE on the 36th rising edge
    done_rises = _times(events, "done", 1, release)
    done_time = done_rises[0] if done_rises else None
    result.check(len(done_rises) == 1 and _near(done_time, rising[DONE_EDGE - 1]),
                 f"{label}: DONE rises at {done_rises} ns, edge {DONE_EDGE} is at "
                 f"{rising[DONE_EDGE - 1]:.3f} ns")

    # Strobes in the second half of each step's last cycle
    strobe_rises = _times(events, "strobe", 1, release)
    strobe_falls = _times(events, "strobe", 0, release)
    result.check(len(strobe_rises) == STEPS and len(strobe_falls) == STEPS,
                 f"{label}: {len(strobe_rises)} strobes after the release")
    strobe_times = []
    for step in range(STEPS):
        last_cycle = rising[10 + 4 * step]
        strobe_times.append(falling_after(last_cycle))
        rise = strobe_rises[step] if step < len(strobe_rises) else None
        fall = strobe_falls[step] if step < len(strobe_falls) else None
        result.check(_near(rise, strobe_times[-1]) and _near(fall, rising[11 + 4 * step]),
                     f"{label}: strobe {step} from {rise} to {fall} ns, its half cycle is "
                     f"{strobe_times[-1]:.3f} to {rising[11 + 4 * step]:.3f} ns")

    def initial(kind):
        """Level at the end of the previous case, where this case writes none of its own."""
        return _level_at(previous_case.events, kind, math.inf) if previous_case else None

    # CSEN as the table gives it, read on the first edge after the release
    read_level = _level_at(events, "csen", rising[0])
    csen_moves = [time for time, _ in _changes(events, "csen", _level_at(events, "csen", release),
                                               release)
                  if done_time is None or time < done_time]
    program = (read_level == case.csen_level and len(csen_moves) == len(case.toggles)
               and all(rising[edge - 1] < time < rising[edge]
                       for time, edge in zip(csen_moves, case.toggles)))
    result.check(program, f"{label}: CSEN {read_level} at the first edge and changing at "
                 f"{[round(time, 3) for time in csen_moves]} ns before DONE, the table gives "
                 f"{case.csen_level} and toggles after edges {list(case.toggles)}")

    # Code against the model's transfer, with the boost at the level read
    search_offset = case.offset_mv + BOOST_SHIFT_MV * (read_level or 0)
    history = [(case.start_ns, channel.gain * (case.offset_mv - previous_offset_mv))]
    code = previous_code
    boost = initial("boost")
    for time, kind, value, _ in events:
        if kind == "trim" and time <= release:
            history.append((time, 10.0 * (channel.trim_mv[value] - channel.trim_mv[code])))
            code = value
        if kind == "boost" and time < strobe_times[0]:
            history.append((time, channel.gain * BOOST_SHIFT_MV * ((value or 0) - (boost or 0))))
            boost = value
    step_times = [rising[7 + 4 * step] for step in range(1, STEPS)]
    allowed = expected_codes(channel, search_offset, history, step_times, strobe_times)
    final = None
    for time, kind, value, _ in events:
        if kind == "trim" and (done_time is None or time <= done_time):
            final = value
    result.check(final in allowed, f"{label}: code {final}, the model's transfer allows "
                 f"{sorted(allowed)} with the boost at {read_level}")

    # Residual, in range or beyond it
    # The boost at the end of the case may differ from the search's, which moves the residual.
    window = SIGMAS * channel.sigma_mv + max(
        decision_windows(channel, history + _nominal_changes(channel, search_offset, step_times),
                         strobe_times))
    end_boost = _level_at(events, "boost", math.inf)
    end_shift = channel.gain * BOOST_SHIFT_MV * ((end_boost or 0) - (read_level or 0))
    # Offsets and residuals are reported at the source as the output over 10.
    residual = case.residual_v * 1e3
    top = channel.margin_mv(search_offset, CODES - 1)
    bottom = channel.margin_mv(search_offset, 0)
    if top > window or bottom < -window:
        end_code = CODES - 1 if top > window else 0
        left = channel.output_mv(search_offset, end_code) + channel.half_mv + end_shift
        result.check(final == end_code and abs(residual - left) <= window,
                     f"{label}: beyond the range, code {final} with {residual / 10:.3f} mV left, "
                     f"expected code {end_code} with {left / 10:.3f} mV within {window / 10:.3f} mV")
        kind = "beyond"
    else:
        step = channel.step_mv(min(final if final is not None else 0, CODES - 2))
        low = channel.comparator_offset_mv + channel.half_mv + end_shift - window
        high = channel.comparator_offset_mv + step + channel.half_mv + end_shift + window
        result.check(low <= residual <= high,
                     f"{label}: residual {residual / 10:.3f} mV outside {low / 10:.3f} to "
                     f"{high / 10:.3f} mV")
        kind = "in range"

    # HALF follows DONE, and the code and strobe hold after DONE
    state = {"done": 0, "half": 0}
    follows = True
    for group in _groups([event for event in events if event[0] > release]):
        for _, name, value, _ in group:
            if name in state:
                state[name] = value
        follows = follows and state["half"] == state["done"]
    result.check(follows, f"{label}: HALF does not follow DONE")
    moved = [time for time, name, _, _ in events
             if name in ("trim", "strobe") and done_time is not None and time > done_time]
    result.check(done_time is not None and not moved,
                 f"{label}: code or strobe moves after DONE at {moved[:3]} ns")

    # CSEN_ON and the boost low in reset, and CSEN_ON low until DONE
    state = {"reset": initial("reset"), "csen_on": initial("csen_on"), "boost": initial("boost")}
    on_wrong = None
    boost_wrong = None
    for group in _groups(events):
        time = group[0][0]
        for _, name, value, _ in group:
            if name in state:
                state[name] = value
        if on_wrong is None and (done_time is None or time < done_time) and state["csen_on"] != 0:
            on_wrong = (time, state["csen_on"])
        if boost_wrong is None and state["boost"] != 0 and (
                state["reset"] == 0 or release <= time < rising[0]):
            boost_wrong = (time, state["boost"])
    time, level = on_wrong or (None, None)
    result.check(on_wrong is None, f"{label}: CSEN_ON {level} at {time} ns, before DONE")
    time, level = boost_wrong or (None, None)
    result.check(boost_wrong is None,
                 f"{label}: boost {level} at {time} ns, in reset or before the first edge")

    # Boost at the level read from the first edge to DONE
    boost_steps = [(time, level) for time, level
                   in _changes(events, "boost", _level_at(events, "boost", release), release)
                   if done_time is None or time < done_time]
    expected = [(rising[0], 1)] if read_level == 1 else []
    held = (read_level is not None and len(boost_steps) == len(expected)
            and all(level == expected_level and _near(time, edge)
                    for (time, level), (edge, expected_level) in zip(boost_steps, expected)))
    result.check(held, f"{label}: boost changes to {_steps_text(boost_steps)} ns before DONE, "
                 f"CSEN {read_level} at the first edge at {rising[0]:.3f} ns")

    # CSEN_ON and the boost take CSEN's level with DONE, then follow it
    csen_at_done = _level_at(events, "csen", done_time) if done_time is not None else None
    on_rises = _times(events, "csen_on", 1, release)
    on_rise = on_rises[0] if on_rises else None
    if csen_at_done == 1:
        on_with_done = _near(on_rise, done_time)
    else:
        on_with_done = csen_at_done == 0 and (on_rise is None or on_rise > done_time + EDGE_TOLERANCE_NS)
    result.check(on_with_done, f"{label}: CSEN_ON rises at {on_rise} ns, DONE at {done_time} ns "
                 f"with CSEN {csen_at_done}")
    boost_at_done = []
    if done_time is not None:
        boost_at_done = [value for time, name, value, _ in events
                         if name == "boost" and done_time <= time <= done_time + EDGE_TOLERANCE_NS]
    moves = 1 if csen_at_done is not None and csen_at_done != read_level else 0
    result.check(csen_at_done is not None and boost_at_done == [csen_at_done] * moves,
                 f"{label}: boost changes to {boost_at_done} with DONE, CSEN {csen_at_done} there "
                 f"and {read_level} at the first edge")

    for signal, name, after_done in (("csen_on", "CSEN_ON", on_rise if csen_at_done == 1 else None),
                                     ("boost", "the boost", None)):
        csen_steps = []
        steps = []
        if done_time is not None:
            start = max(done_time + EDGE_TOLERANCE_NS,
                        after_done if after_done is not None else -math.inf)
            csen_steps = _changes(events, "csen", _level_at(events, "csen", start), start)
            steps = _changes(events, signal, _level_at(events, signal, start), start)
        follows = (len(csen_steps) == len(steps) and {level for _, level in csen_steps} == {0, 1}
                   and all(level == own_level and _near(own_time, time)
                           for (time, level), (own_time, own_level) in zip(csen_steps, steps)))
        result.check(follows, f"{label}: after DONE, CSEN changes to {_steps_text(csen_steps)} ns "
                     f"and {name} to {_steps_text(steps)} ns")

    # CSEN_ON down with the reset that starts the case
    if previous_case is not None:
        before = initial("csen_on")
        resets = _times(events, "reset", 0, -math.inf)
        on_falls = _times(events, "csen_on", 0, -math.inf)
        reset_time = resets[0] if resets else None
        fall = on_falls[0] if on_falls else None
        result.check(reset_time is not None and (before == 0 or (before == 1 and _near(fall, reset_time))),
                     f"{label}: CSEN_ON {before} before the reset at {reset_time} ns, falls at {fall} ns")

    # Reset during the search
    if case.abort_edges:
        aborted = [time for time in asserts if releases[0] < time < release]
        cleared = False
        strobe_high = False
        if aborted:
            state = {"trim": None, "strobe": None, "done": None, "half": None, "boost": None}
            for group in _groups(events):
                if group[0][0] == aborted[0]:
                    strobe_high = state["strobe"] == 1
                for _, name, value, _ in group:
                    if name in state:
                        state[name] = value
                if group[0][0] == aborted[0]:
                    cleared = state == {"trim": 64, "strobe": 0, "done": 0, "half": 0, "boost": 0}
        result.check(strobe_high and cleared,
                     f"{label}: reset during a strobe, strobe high before it {strobe_high}, "
                     f"outputs cleared at once {cleared}")

    result.notes.append(f"case {case.index}: {search_offset:+.3f} mV with CSEN {read_level} at the "
                        f"release, {kind}, code {final} "
                        f"(transfer allows {sorted(allowed)}), residual {residual / 10:+.3f} mV, "
                        f"window {window / 10:.3f} mV")
    return final if final is not None else previous_code


def _nominal_changes(channel, offset_mv, step_times):
    changes = []
    code = 0
    previous = 64
    for step in range(STEPS - 1):
        trial = code | (1 << (6 - step))
        if channel.margin_mv(offset_mv, trial) > 0:
            code = trial
        following = code | (1 << (5 - step))
        changes.append((step_times[step],
                        10.0 * (channel.trim_mv[following] - channel.trim_mv[previous])))
        previous = following
    return changes


def check_trace(channel, cases, table):
    """Checks of every case.

    table holds the (offset, abort edges, CSEN level, CSEN toggle edges) that the bench was given.
    """
    if [(case.offset_mv, case.abort_edges, case.csen_level, case.toggles) for case in cases] != [
            (round(offset, 6), edges, level, tuple(toggles)) for offset, edges, level, toggles in table]:
        raise CheckError("the trace's cases differ from the table that was run")
    result = Result()
    previous_offset = 0.0
    previous_code = 64
    previous_case = None
    for case in cases:
        previous_code = check_case(channel, case, previous_offset, previous_code, result,
                                   previous_case)
        previous_offset = case.offset_mv
        previous_case = case
    return result
