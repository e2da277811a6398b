# ---------------------------------------------------------------------------
# ceff.py  Effective capacitance, gate delay and driver waveform
# ---------------------------------------------------------------------------
#
# The driver is a ramp of width dt starting at t0 behind a resistance Rd,
# after Dartu, Menezes and Pileggi ("Performance Computation for
# Precharacterized CMOS Gates with RC Loads", IEEE Transactions on CAD,
# vol. 15, no. 5, 1996). Times are in seconds, capacitances in farads and
# resistances in ohms. Waveforms are normalised to a 0 to 1 rise.

import math
from dataclasses import dataclass, field

from jiload.dcalc.solve import SolveError, find_root, newton_raphson

# iteration settings
PARAMETER_TOLERANCE = 0.01       # t0, dt and Ceff, share of their value
CROSSING_TOLERANCE  = 0.01       # threshold crossing times, share of the time
CROSSING_LIMIT      = 20
NEWTON_LIMIT        = 100

# method choice
THRESHOLD           = 1e-3       # Rpi against Rd, C1 against C2 and C2 against C1
FLAT_TABLE_OHMS     = 1e-2       # a drive resistance below this means a load-independent table
RD_STEP_FARADS      = 1e-15

T0, DT, CEFF = 0, 1, 2


class DriverError(ArithmeticError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Output edge thresholds as shares of the swing, and the library's slew derate."""
    vth:    float
    vl:     float
    vh:     float
    derate: float


@dataclass
class Driver:
    method:       str
    rd:           float
    ceff:         float = 0.0
    gate_delay:   float = 0.0
    table_delay:  float = 0.0
    table_slew:   float = 0.0
    driver_slew:  float = 0.0
    t0:           float = 0.0
    dt:           float = 0.0
    vo_delay:     float = 0.0
    valid:        bool = False
    fallbacks:    list = field(default_factory=list)


def drive_resistance(model, in_slew, c2, c1, vth):
    """Rd from the delay table's slope at the total load, scaled to the delay threshold."""
    cap1 = c1 + c2
    cap2 = cap1 + RD_STEP_FARADS
    delay1 = model.delay(in_slew, cap1)
    delay2 = model.delay(in_slew, cap2)
    return -math.log(vth) * abs(delay1 - delay2) / (cap2 - cap1)


def choose_method(rd, c2, rpi, c1):
    """lumped, zero_c2 or pi, by the values of the pi model and Rd."""
    if (rd < FLAT_TABLE_OHMS or rpi < rd * THRESHOLD
            or c1 == 0.0 or c1 < c2 * THRESHOLD or rpi == 0.0):
        return "lumped"
    if c2 < c1 * THRESHOLD:
        return "zero_c2"
    return "pi"


def solve_driver(model, thresholds, in_slew, c2, rpi, c1):
    rd = drive_resistance(model, in_slew, c2, c1, thresholds.vth)
    method = choose_method(rd, c2, rpi, c1)
    solver = {"lumped": Lumped, "zero_c2": ZeroC2, "pi": PiLoad}[method]
    return solver(model, thresholds, in_slew, c2, rpi, c1, rd)


# ---------------------------------------------------------------------------
# Ramp behind Rd into a capacitor
# ---------------------------------------------------------------------------

class RampDriver:
    order = 0

    def __init__(self, model, thresholds, in_slew, c2, rpi, c1, rd):
        self.model = model
        self.th = thresholds
        self.in_slew = in_slew
        self.c2, self.rpi, self.c1 = c2, rpi, c1
        self.result = Driver(self.name, rd)
        self.rd = rd
        self.t0 = self.dt = 0.0
        self.solve()

    # table at a load, slew as measured between vl and vh
    def gate_delays(self, ceff):
        t_vth, table_slew = self.model(self.in_slew, ceff)
        slew = table_slew * self.th.derate
        t_vl = t_vth - slew * (self.th.vth - self.th.vl) / (self.th.vh - self.th.vl)
        return t_vth, t_vl, slew

    def y0(self, t, cl):
        tau = self.rd * cl
        return t - tau * (1.0 - math.exp(-t / tau))

    def y(self, t, t0, dt, cl):
        t1 = t - t0
        if t1 <= 0.0:
            return 0.0
        if t1 <= dt:
            return self.y0(t1, cl) / dt
        return (self.y0(t1, cl) - self.y0(t1 - dt, cl)) / dt

    def y0_dt(self, t, cl):
        return 1.0 - math.exp(-t / (self.rd * cl))

    def y0_dcl(self, t, cl):
        tau = self.rd * cl
        return self.rd * ((1.0 + t / tau) * math.exp(-t / tau) - 1.0)

    def dy(self, t, t0, dt, cl):
        """Partial derivatives of y by t0, dt and cl."""
        t1 = t - t0
        if t1 <= 0.0:
            return 0.0, 0.0, 0.0
        if t1 <= dt:
            return (-self.y0_dt(t1, cl) / dt,
                    -self.y0(t1, cl) / (dt * dt),
                    self.y0_dcl(t1, cl) / dt)
        return (-(self.y0_dt(t1, cl) - self.y0_dt(t1 - dt, cl)) / dt,
                -(self.y0(t1, cl) + self.y0(t1 - dt, cl)) / (dt * dt) + self.y0_dt(t1 - dt, cl) / dt,
                (self.y0_dcl(t1, cl) - self.y0_dcl(t1 - dt, cl)) / dt)

    # driver parameters from a starting Ceff
    def find_parameters(self, ceff):
        t_vth, _, slew = self.gate_delays(ceff)
        dt = slew / (self.th.vh - self.th.vl)
        t0 = t_vth + math.log(1.0 - self.th.vth) * self.rd * ceff - self.th.vth * dt
        start = [t0, dt, ceff][:self.order]
        try:
            x = newton_raphson(start, self.equations, PARAMETER_TOLERANCE, NEWTON_LIMIT)
        except ArithmeticError as error:
            raise DriverError(str(error) or type(error).__name__) from None
        self.t0, self.dt = float(x[T0]), float(x[DT])
        return x

    # ramp of width dt from t0, as the difference of two unit-ramp responses
    def ramp_response(self, unit_response, t):
        t1 = t - self.t0
        if t1 <= 0.0:
            return 0.0, 0.0
        v, slope = unit_response(t1)
        if t1 <= self.dt:
            return v / self.dt, slope / self.dt
        v_late, slope_late = unit_response(t1 - self.dt)
        return (v - v_late) / self.dt, (slope - slope_late) / self.dt

    # output waveform at the driver pin
    def vo(self, t):
        return self.ramp_response(self.v0, t)

    def crossing(self, waveform, level, low, high):
        def offset(t):
            v, slope = waveform(t)
            return v - level, slope
        try:
            return find_root(offset, low, high, CROSSING_TOLERANCE, CROSSING_LIMIT)
        except ArithmeticError as error:
            raise DriverError(f"crossing of {level:g}: {error or type(error).__name__}") from None

    def driver_delay_slew(self):
        upper = self.vo_upper_bound()
        delay = self.crossing(self.vo, self.th.vth, self.t0, upper)
        low = self.crossing(self.vo, self.th.vl, self.t0, delay)
        high = self.crossing(self.vo, self.th.vh, delay, upper)
        return delay, (high - low) / self.th.derate

    # response at a sink behind one more pole at 1/elmore
    def vl(self, t, p3):
        return self.ramp_response(lambda t1: self.vl0(t1, p3), t)

    def load_delay_slew(self, elmore):
        """Wire delay and slew at a sink with the given Elmore time constant."""
        result = self.result
        if not result.valid or elmore == 0.0 or elmore < result.driver_slew * THRESHOLD:
            return elmore, result.driver_slew
        p3 = 1.0 / elmore

        def waveform(t):
            return self.vl(t, p3)

        try:
            upper = self.vo_upper_bound() + 2.0 * elmore
            load = self.crossing(waveform, self.th.vth, self.t0, upper)
            low = self.crossing(waveform, self.th.vl, self.t0, load)
            high = self.crossing(waveform, self.th.vh, load, upper)
        except ArithmeticError as error:
            result.fallbacks.append(f"sink crossing failed ({error}), Elmore delay used")
            return elmore, result.driver_slew
        delay = load - result.vo_delay
        slew = (high - low) / self.th.derate
        if delay < 0.0:
            delay = elmore
        if slew < result.driver_slew:
            slew = result.driver_slew
        return delay, slew


# ---------------------------------------------------------------------------
# Lumped load
# ---------------------------------------------------------------------------

class Lumped(RampDriver):
    name = "lumped"

    def solve(self):
        result = self.result
        result.ceff = self.c1 + self.c2
        result.table_delay, result.table_slew = self.model(self.in_slew, result.ceff)
        result.gate_delay, result.driver_slew = result.table_delay, result.table_slew

    def load_delay_slew(self, elmore):
        return elmore, self.result.driver_slew


# ---------------------------------------------------------------------------
# C2 near zero, one pole and one zero
# ---------------------------------------------------------------------------

class ZeroC2(RampDriver):
    name = "zero_c2"
    order = 2

    def solve(self):
        c1, rpi, rd = self.c1, self.rpi, self.rd
        self.ceff = c1
        self._delays = None
        self.z1 = 1.0 / (rpi * c1)
        self.p1 = 1.0 / (c1 * (rd + rpi))
        self.k0 = self.p1 / self.z1
        self.k2 = 1.0 / self.k0
        self.k1 = (self.p1 - self.z1) / (self.p1 * self.p1)
        self.k3 = -self.k1

        result = self.result
        result.ceff = c1
        result.table_delay, result.table_slew = self.model(self.in_slew, c1)
        try:
            self.find_parameters(c1)
            delay, slew = self.driver_delay_slew()
            result.valid = True
            result.vo_delay = delay
        except DriverError as error:
            result.fallbacks.append(f"driver waveform failed ({error}), table at C1 used")
            delay, slew = result.table_delay, result.table_slew
        result.gate_delay, result.driver_slew = delay, slew
        result.t0, result.dt = self.t0, self.dt

    def equations(self, x):
        # Ceff stays at C1, so the table is read once
        t0, dt = x[T0], x[DT]
        if self._delays is None:
            self._delays = self.gate_delays(self.ceff)
        t_vth, t_vl, _ = self._delays
        if dt <= 0.0:
            dt = x[DT] = (t_vl - t_vth) / 100.0
        values = [self.y(t_vl, t0, dt, self.ceff) - self.th.vl,
                  self.y(t_vth, t0, dt, self.ceff) - self.th.vth]
        jacobian = [self.dy(t_vl, t0, dt, self.ceff)[:2],
                    self.dy(t_vth, t0, dt, self.ceff)[:2]]
        return values, jacobian

    def v0(self, t):
        exp_p1 = math.exp(-self.p1 * t)
        return (self.k0 * (self.k1 + self.k2 * t + self.k3 * exp_p1),
                self.k0 * (self.k2 - self.k3 * self.p1 * exp_p1))

    def vl0(self, t, p3):
        k0, k1, k2, k3, p1 = self.k0, self.k1, self.k2, self.k3, self.p1
        d1 = k0 * (k1 - k2 / p3)
        d3 = -p3 * k0 * k3 / (p1 - p3)
        d5 = k0 * (k2 / p3 - k1 + p3 * k3 / (p1 - p3))
        exp_p1, exp_p3 = math.exp(-p1 * t), math.exp(-p3 * t)
        return (d1 + t + d3 * exp_p1 + d5 * exp_p3,
                1.0 - d3 * p1 * exp_p1 - d5 * p3 * exp_p3)

    def vo_upper_bound(self):
        return self.t0 + self.dt + self.c1 * (self.rd + self.rpi) * 2.0


# ---------------------------------------------------------------------------
# Full pi load, two poles and one zero
# ---------------------------------------------------------------------------

class PiLoad(RampDriver):
    name = "pi"
    order = 3

    def solve(self):
        c1, c2, rpi, rd = self.c1, self.c2, self.rpi, self.rd

        # poles, zero and residues
        self.z1 = 1.0 / (rpi * c1)
        self.k0 = 1.0 / (rd * c2)
        a = rpi * rd * c1 * c2
        b = rd * (c1 + c2) + rpi * c1
        root = math.sqrt(b * b - 4.0 * a)
        self.p1 = (b + root) / (2.0 * a)
        self.p2 = (b - root) / (2.0 * a)
        p1p2 = self.p1 * self.p2
        self.k2 = self.z1 / p1p2
        self.k1 = (1.0 - self.k2 * (self.p1 + self.p2)) / p1p2
        self.k4 = (self.k1 * self.p1 + self.k2) / (self.p2 - self.p1)
        self.k3 = -self.k1 - self.k4

        # current of the pi load
        z = (c1 + c2) / (rpi * c1 * c2)
        self.a_coefficient = z / p1p2
        self.b_coefficient = (z - self.p1) / (self.p1 * (self.p1 - self.p2))
        self.d_coefficient = (z - self.p2) / (self.p2 * (self.p2 - self.p1))

        result = self.result
        try:
            try:
                x = self.find_parameters(c2 + c1)
            except DriverError as error:
                result.fallbacks.append(f"Ceff iteration from C1 + C2 failed ({error}), restarted from C2")
                x = self.find_parameters(c2)
            result.ceff = float(x[CEFF])
            result.table_delay, result.table_slew = self.model(self.in_slew, result.ceff)
            result.gate_delay = result.table_delay
            try:
                vo_delay, vo_slew = self.driver_delay_slew()
                result.valid = True
                result.vo_delay = vo_delay
                result.driver_slew = vo_slew
            except DriverError as error:
                result.fallbacks.append(f"driver waveform failed ({error}), table slew used")
                result.driver_slew = result.table_slew
        except DriverError as error:
            result.fallbacks.append(f"Ceff iteration failed ({error}), C1 + C2 used")
            result.ceff = c1 + c2
            result.table_delay, result.table_slew = self.model(self.in_slew, result.ceff)
            result.gate_delay, result.driver_slew = result.table_delay, result.table_slew
        result.t0, result.dt = self.t0, self.dt

    def equations(self, x):
        t0, dt, ceff = x[T0], x[DT], x[CEFF]
        if ceff < 0.0:
            raise SolveError("Ceff < 0")
        if ceff > self.c1 + self.c2:
            raise SolveError("Ceff > C1 + C2")
        t_vth, t_vl, slew = self.gate_delays(ceff)
        if slew == 0.0:
            raise SolveError("table slew is zero")
        ceff_time = min(slew / (self.th.vh - self.th.vl), 1.4 * dt)
        if dt <= 0.0:
            raise SolveError("dt <= 0")

        rd = self.rd
        a, b, d = self.a_coefficient, self.b_coefficient, self.d_coefficient
        p1, p2 = self.p1, self.p2
        exp_p1 = math.exp(-p1 * dt)
        exp_p2 = math.exp(-p2 * dt)
        exp_rc = math.exp(-dt / (rd * ceff))

        values = [self.y(t_vl, t0, dt, ceff) - self.th.vl,
                  self.y(t_vth, t0, dt, ceff) - self.th.vth,
                  self.charge_balance(dt, ceff_time, ceff)]
        dipi_ddt = ((-a * dt + b * dt * exp_p1 - (2.0 * b / p1) * (1.0 - exp_p1)
                     + d * dt * exp_p2 - (2.0 * d / p2) * (1.0 - exp_p2)
                     + rd * ceff * (dt + dt * exp_rc - 2.0 * rd * ceff * (1.0 - exp_rc)))
                    / (rd * dt ** 3))
        dipi_dceff = (2.0 * rd * ceff - dt - (2.0 * rd * ceff + dt) * math.exp(-dt / (rd * ceff))) / (dt * dt)
        jacobian = [self.dy(t_vl, t0, dt, ceff),
                    self.dy(t_vth, t0, dt, ceff),
                    (0.0, dipi_ddt, dipi_dceff)]
        return values, jacobian

    def charge_balance(self, dt, ceff_time, ceff):
        """Mean current into the pi load less that into Ceff, over the ramp."""
        rd, p1, p2 = self.rd, self.p1, self.p2
        a, b, d = self.a_coefficient, self.b_coefficient, self.d_coefficient
        exp_p1 = math.exp(-p1 * ceff_time)
        exp_p2 = math.exp(-p2 * ceff_time)
        exp_rc = math.exp(-ceff_time / (rd * ceff))
        ipi = (a * ceff_time + (b / p1) * (1.0 - exp_p1) + (d / p2) * (1.0 - exp_p2)) / (rd * ceff_time * dt)
        iceff = (rd * ceff * ceff_time - (rd * ceff) ** 2 * (1.0 - exp_rc)) / (rd * ceff_time * dt)
        return ipi - iceff

    def v0(self, t):
        exp_p1, exp_p2 = math.exp(-self.p1 * t), math.exp(-self.p2 * t)
        return (self.k0 * (self.k1 + self.k2 * t + self.k3 * exp_p1 + self.k4 * exp_p2),
                self.k0 * (self.k2 - self.k3 * self.p1 * exp_p1 - self.k4 * self.p2 * exp_p2))

    def vl0(self, t, p3):
        k0, k1, k2, k3, k4 = self.k0, self.k1, self.k2, self.k3, self.k4
        p1, p2 = self.p1, self.p2
        d1 = k0 * (k1 - k2 / p3)
        d3 = -p3 * k0 * k3 / (p1 - p3)
        d4 = -p3 * k0 * k4 / (p2 - p3)
        d5 = k0 * (k2 / p3 - k1 + p3 * k3 / (p1 - p3) + p3 * k4 / (p2 - p3))
        exp_p1, exp_p2, exp_p3 = math.exp(-p1 * t), math.exp(-p2 * t), math.exp(-p3 * t)
        return (d1 + t + d3 * exp_p1 + d4 * exp_p2 + d5 * exp_p3,
                1.0 - d3 * p1 * exp_p1 - d4 * p2 * exp_p2 - d5 * p3 * exp_p3)

    def vo_upper_bound(self):
        return self.t0 + self.dt + (self.c1 + self.c2) * (self.rd + self.rpi) * 2.0
