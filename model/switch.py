"""Model of the switch from its arm tables

Nodes are ANT, TX, RX, mid_rx, mid_stx and one gate per arm; the supplies
and gate lines are held at their levels. Each arm is

  channel    I(d to s) = F(vg - vs) - F(vg - vd), F = integral of 1 / (Ron + Rpath)
             over Vgs (gradual channel: triode and saturation from one table)
  off charge Q(vds) = integral of Cds over |vds|, with Cds the table's Coff less
             the path through the gate, which the gate node carries itself
  gate       Cgs = Cgd = Cgg / 2 as charges on their own voltages, Rg to the line
  body       (where the tables hold it) a node joined to drain and source by
             one junction each, half the table's current and capacitance, and
             to ground by the body resistor and the isolbox's capacitance
  terminals  capacitance and loss to ground from the off Y of the arm, less
             the shares of the gate and body

The designed resistors and capacitors come from the tables, the wiring
capacitance from the extracted netlist, and a shunt capacitance at each port
from the core's small-signal S-parameters at 2.4 GHz: what the core holds
there and the rest of the model does not.
"""

import numpy as np

from model import ModelError
from model.solve import harmonic, operating_point, periodic_steady_state

FREQUENCY = 2.4e9
Z0 = 50.0
T0 = 290.0
PORTS = ("ant", "tx", "rx")
CHANNEL_NODES = ("ant", "tx", "rx", "mid_rx", "mid_stx")
GRID_STEP_V = 0.01
# gate-to-body voltage grid of the channel tables with a body
BODY_GRID_V = (-4.0, 4.0, 0.05)
GATE_GRID_V = (-6.0, 8.0)
DRAIN_GRID_V = 8.0
NOTE_F = 1e-17
NOTE_S = 1e-5
# An odd step count keeps the trapezoidal rule's undamped alternating mode of a stiff
# node (factor -1 per step) from looking periodic to the shooting Newton.
STEPS = 129


def _resample(scale, values, grid, extend_slope):
    """Table on a finer grid: constant below, constant or linear above."""
    resampled = np.interp(grid, scale, values)
    if extend_slope:
        slope = (values[-1] - values[-2]) / (scale[-1] - scale[-2])
        above = grid > scale[-1]
        resampled[above] = np.maximum(values[-1] + slope * (grid[above] - scale[-1]), 0.0)
    return resampled


def _integral(values, step):
    """Running trapezoidal integral along the last axis, zero at the first point."""
    integral = np.zeros_like(values)
    integral[..., 1:] = np.cumsum(0.5 * step * (values[..., 1:] + values[..., :-1]), axis=-1)
    return integral


def _lookup(values, integral, start, step, points, rows=None):
    """Piecewise-linear table and its exact integral, per row, continued linearly outside the grid."""
    rows = np.arange(values.shape[0]) if rows is None else rows
    position = (points - start) / step
    index = np.clip(np.floor(position).astype(int), 0, values.shape[1] - 2)
    fraction = position - index
    inside = np.clip(fraction, 0.0, 1.0)
    low = values[rows, index]
    slope = values[rows, index + 1] - low
    value = low + slope * inside
    total = integral[rows, index] + step * (low * inside + 0.5 * slope * inside**2) + step * value * (fraction - inside)
    return value, total


def gate_path(c_gate_source, c_gate_drain, gate_resistance, frequency=FREQUENCY):
    """Admittances through a gate held by its resistor: drain to source, and drain to ground."""
    omega = 2 * np.pi * frequency
    denominator = 1j * omega * (c_gate_source + c_gate_drain) + 1 / gate_resistance
    through = (1j * omega * c_gate_drain) * (1j * omega * c_gate_source) / denominator
    to_ground = (1j * omega * c_gate_drain) / gate_resistance / denominator
    return through, to_ground


def body_path(c_drain, c_source, shunt, frequency=FREQUENCY):
    """Admittances through a body held by its shunt: drain to source, and drain to ground."""
    omega = 2 * np.pi * frequency
    denominator = 1j * omega * (c_drain + c_source) + shunt
    through = (1j * omega * c_drain) * (1j * omega * c_source) / denominator
    to_ground = (1j * omega * c_drain) * shunt / denominator
    return through, to_ground


def _slope_lookup(values, start, step, points):
    """Piecewise-linear table per row and its slope, continued along the end slopes."""
    rows = np.arange(values.shape[0])
    position = (points - start) / step
    index = np.clip(np.floor(position).astype(int), 0, values.shape[1] - 2)
    low = values[rows, index]
    slope = (values[rows, index + 1] - low) / step
    return low + slope * (points - start - index * step), slope


class Arms:
    """The arm tables of one mode on common grids, for evaluation of all arms at once."""

    def __init__(self, arms, notes):
        self.names = [arm.name for arm in arms]
        step = GRID_STEP_V
        self.gate_grid = np.arange(GATE_GRID_V[0], GATE_GRID_V[1] + step / 2, step)
        self.drain_grid = np.arange(0.0, DRAIN_GRID_V + step / 2, step)
        omega = 2 * np.pi * FREQUENCY

        conductance, half_gate, drain_source, shunts = [], [], [], []
        for arm in arms:
            conductance.append(_resample(arm.vgs, 1 / (arm.ron + arm.path_resistance), self.gate_grid, True))
            half_gate.append(_resample(arm.vgs, arm.cgg / 2, self.gate_grid, False))

            # off capacitance less the series paths through gate and body, at the table's biases
            c_source = np.interp(0.0, arm.vgs, arm.cgg) / 2
            c_drain = np.interp(-arm.vds, arm.vgs, arm.cgg) / 2
            through, _ = gate_path(c_source, c_drain, arm.gate_resistance)
            intrinsic = arm.coff - through.imag / omega
            if arm.body is not None:
                body = arm.body
                through, _ = body_path(np.interp(-arm.vds, body.cj_v, body.cj) / 2,
                                       np.interp(0.0, body.cj_v, body.cj) / 2, self.body_shunt(arm))
                intrinsic -= through.imag / omega
            # The lumped gate and body paths overstate the series paths through them, so what
            # is left may be negative; it is kept, which keeps the arm's off Y as measured.
            if np.any(intrinsic < -NOTE_F):
                notes.append(f"arm {arm.name}: Coff less the gate and body paths reaches "
                             f"{intrinsic.min() * 1e15:.2f} fF")
            drain_source.append(_resample(arm.vds, intrinsic, self.drain_grid, False))

            # terminal shunts from the off Y, less the shares of gate and body
            _, gate_share = gate_path(c_source, c_source, arm.gate_resistance)
            if arm.body is not None:
                junction = np.interp(0.0, arm.body.cj_v, arm.body.cj) / 2
                _, body_share = body_path(junction, junction, self.body_shunt(arm))
                gate_share = gate_share + body_share
            pair = []
            for row in range(2):
                shunt = arm.y_off[row].sum() - gate_share
                capacitance, loss = shunt.imag / omega, shunt.real
                if capacitance < -NOTE_F or loss < -NOTE_S:
                    notes.append(f"arm {arm.name}: terminal {arm.terminals[row]} shunt {capacitance * 1e15:.2f} fF, "
                                 f"{loss * 1e6:.2f} uS from the off Y, negative part taken as 0")
                pair.append((max(capacitance, 0.0), max(loss, 0.0)))
            shunts.append(pair)

        self.conductance = np.array(conductance)
        self.current = _integral(self.conductance, step)
        self.half_gate = np.array(half_gate)
        self.gate_charge = _integral(self.half_gate, step)
        self.drain_source = np.array(drain_source)
        self.drain_charge = _integral(self.drain_source, step)
        self.shunts = shunts

        # body junctions, each half of the table (drain and source junctions alike)
        self.bodies = all(arm.body is not None for arm in arms)
        if self.bodies:
            self.junction_grid = np.arange(-DRAIN_GRID_V, 1.0 + step / 2, step)
            self.junction = np.array([np.interp(self.junction_grid, arm.body.junction_v, arm.body.junction_i) / 2
                                      for arm in arms])
            self.half_junction = np.array([_resample(arm.body.cj_v, arm.body.cj / 2, self.junction_grid, False)
                                           for arm in arms])
            self.junction_charge = _integral(self.half_junction, step)
            self.body_ground = [(self.body_shunt(arm).imag / omega, 1 / arm.body_resistance) for arm in arms]
            self._body_channel(arms)

    def _body_channel(self, arms):
        """Channel tables against vg - v at each gate-to-body voltage c = vg - vb.

        Along the channel the local body bias is (vg - v) - c, so for fixed c the
        gradual-channel integral runs over H_c(u) = G(u, u - c), interpolated in
        log G between the table's body biases, held at the ends.
        """
        low, high, step = BODY_GRID_V
        self.body_grid = np.arange(low, high + step / 2, step)
        u = self.gate_grid
        rows, count = [], self.body_grid.size
        for arm in arms:
            body = arm.body
            along = np.array([_resample(arm.vgs, 1 / (ron + arm.path_resistance), u, True) for ron in body.ron])
            logarithm = np.log(np.maximum(along, 1e-15))
            bias = np.clip(u[None, :] - self.body_grid[:, None], body.vbs[0], body.vbs[-1])
            index = np.clip(np.searchsorted(body.vbs, bias) - 1, 0, body.vbs.size - 2)
            fraction = (bias - body.vbs[index]) / (body.vbs[index + 1] - body.vbs[index])
            column = np.broadcast_to(np.arange(u.size), bias.shape)
            rows.append(np.exp((1 - fraction) * logarithm[index, column] + fraction * logarithm[index + 1, column]))
        self.body_conductance = np.concatenate(rows)
        self.body_current = _integral(self.body_conductance, GRID_STEP_V)
        self.body_rows = np.arange(len(arms)) * count

    @staticmethod
    def body_shunt(arm):
        """The body's path to ground as the model holds it: body resistor and a capacitance."""
        return 1 / arm.body_resistance + 1j * arm.body.shunt.imag

    def channel(self, gate_drain, gate_source, gate_body=None):
        """Channel current from drain to source, and its derivatives by vg - vd, vg - vs and vg - vb."""
        start = self.gate_grid[0]
        if gate_body is None:
            g_drain, f_drain = _lookup(self.conductance, self.current, start, GRID_STEP_V, gate_drain)
            g_source, f_source = _lookup(self.conductance, self.current, start, GRID_STEP_V, gate_source)
            return f_source - f_drain, g_drain, g_source, np.zeros_like(f_source)

        # interpolate linearly between the two neighbouring gate-to-body rows
        low, _, step = BODY_GRID_V
        position = (gate_body - low) / step
        index = np.clip(np.floor(position).astype(int), 0, self.body_grid.size - 2)
        fraction = position - index
        inside = (fraction >= 0) & (fraction <= 1)
        fraction = np.clip(fraction, 0.0, 1.0)
        values = {}
        for name, voltage in (("drain", gate_drain), ("source", gate_source)):
            g_low, f_low = _lookup(self.body_conductance, self.body_current, start, GRID_STEP_V, voltage,
                                   self.body_rows + index)
            g_high, f_high = _lookup(self.body_conductance, self.body_current, start, GRID_STEP_V, voltage,
                                     self.body_rows + index + 1)
            values[name] = ((1 - fraction) * g_low + fraction * g_high, (1 - fraction) * f_low + fraction * f_high,
                            np.where(inside, (f_high - f_low) / step, 0.0))
        g_drain, f_drain, c_drain = values["drain"]
        g_source, f_source, c_source = values["source"]
        return f_source - f_drain, g_drain, g_source, c_source - c_drain

    def junctions(self, voltage):
        """Current and charge of one junction against body-to-terminal voltage, with derivatives."""
        start = self.junction_grid[0]
        current, conductance = _slope_lookup(self.junction, start, GRID_STEP_V, voltage)
        capacitance, charge = _lookup(self.half_junction, self.junction_charge, start, GRID_STEP_V, voltage)
        return current, conductance, charge, capacitance

    def gate(self, voltage):
        """Charge of Cgs (or Cgd) at its own voltage, and its capacitance."""
        capacitance, charge = _lookup(self.half_gate, self.gate_charge, self.gate_grid[0], GRID_STEP_V, voltage)
        return charge, capacitance

    def off(self, drain_source):
        """Drain-source charge, odd in vds, and its capacitance."""
        size = np.abs(drain_source)
        capacitance, charge = _lookup(self.drain_source, self.drain_charge, 0.0, GRID_STEP_V, size)
        return np.sign(drain_source) * charge, capacitance


class Switch:
    """The switch in one mode: a nodal circuit for the solver and a small-signal network."""

    def __init__(self, tables, mode, wiring, residual=None, lines=None):
        if mode not in tables.levels:
            raise ModelError(f"mode {mode!r} has no gate-line levels")
        self.mode = mode
        self.notes = []
        arms = [tables.arms[name] for name in tables.arms]
        self.arms = Arms(arms, self.notes)
        self.nodes = list(CHANNEL_NODES) + [f"gate_{arm.name}" for arm in arms]
        if self.arms.bodies:
            self.nodes += [f"body_{arm.name}" for arm in arms]
        # gate lines held through their drivers' admittance become nodes
        self.lines = {line.lower(): value for line, value in (lines or {}).items()}
        self.nodes += list(self.lines)
        self.size = len(self.nodes)
        self.index = {node: number for number, node in enumerate(self.nodes)}
        ground = self.size

        # fixed nets: supplies and gate lines at their levels, all AC ground
        levels = tables.levels[mode]
        self.fixed = {"vss": 0.0, "vdd": tables.vdd, "vddh": tables.vddh}
        self.fixed.update({line.lower(): value for line, value in levels.items()})
        line_levels = {line: self.fixed.pop(line) for line in self.lines}

        # netlist gate nets of the arms
        gate_nets = {}
        for arm in arms:
            device = arm.device.lower().split("__", 1)[0].removeprefix("xcore_")
            if device not in wiring.gates:
                raise ModelError(f"arm {arm.name}: device {arm.device} is not in the netlist")
            gate_nets[wiring.gates[device]] = f"gate_{arm.name}"

        def place(net):
            """Node number of a net, ground for a fixed net, None for a net outside the model."""
            net = gate_nets.get(net, net)
            if net in self.index:
                return self.index[net]
            return ground if net in self.fixed else None

        self.conductance = np.zeros((ground + 1, ground + 1))
        self.capacitance = np.zeros((ground + 1, ground + 1))
        self.injection = np.zeros(ground + 1)

        def stamp(matrix, a, b, value):
            matrix[a, a] += value
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

        # arms: channel nodes and gate resistors
        drains, sources, gates = [], [], []
        for arm in arms:
            nodes = [place(net) for net in arm.terminals]
            if None in nodes:
                raise ModelError(f"arm {arm.name}: terminals {arm.terminals} are not nets of the model")
            gate = self.index[f"gate_{arm.name}"]
            drains.append(nodes[0])
            sources.append(nodes[1])
            gates.append(gate)
            line = place(arm.gate_line.lower())
            stamp(self.conductance, gate, line, 1 / arm.gate_resistance)
            if line == ground:
                self.injection[gate] += levels[arm.gate_line] / arm.gate_resistance

        # drivers of the gate lines: admittance at 2.4 GHz as a conductance and a capacitance to the level
        for line, admittance in self.lines.items():
            node = self.index[line]
            stamp(self.conductance, node, ground, admittance.real)
            stamp(self.capacitance, node, ground, admittance.imag / (2 * np.pi * FREQUENCY))
            self.injection[node] += line_levels[line] * admittance.real
        self.drains, self.sources, self.gates = np.array(drains), np.array(sources), np.array(gates)

        # bodies: body resistor and isolbox capacitance to ground
        self.bodies = None
        if self.arms.bodies:
            self.bodies = np.array([self.index[f"body_{arm.name}"] for arm in arms])
            for node, (capacitance, conductance) in zip(self.bodies, self.arms.body_ground):
                stamp(self.capacitance, node, ground, capacitance)
                stamp(self.conductance, node, ground, conductance)

        # arm terminal shunts
        for number, pair in enumerate(self.arms.shunts):
            for node, (capacitance, loss) in zip((drains[number], sources[number]), pair):
                stamp(self.capacitance, node, ground, capacitance)
                stamp(self.conductance, node, ground, loss)

        # designed resistors and capacitors; gate and body resistors belong to the arms
        self.skipped = []
        body_nets = {f"body_{arm.name}" for arm in arms}
        for element in tables.elements:
            if any(net in gate_nets or net in body_nets for net in element.nodes):
                continue
            a, b = (place(net) for net in element.nodes)
            if a is None or b is None:
                self.skipped.append(element.name)
                continue
            if element.kind == "resistor":
                stamp(self.conductance, a, b, 1 / element.value)
                for near, far in ((a, element.nodes[1]), (b, element.nodes[0])):
                    far = gate_nets.get(far, far)
                    if far in self.fixed and near != ground:
                        self.injection[near] += self.fixed[far] / element.value
            else:
                stamp(self.capacitance, a, b, element.value)

        # extracted wiring capacitance; a net outside the model (body, well) drops its capacitor
        self.dropped_f = 0.0
        for net_a, net_b, value in wiring.capacitors:
            a, b = place(net_a), place(net_b)
            if a is None or b is None:
                self.dropped_f += value
            elif a != b:
                stamp(self.capacitance, a, b, value)

        # port shunts from the core's S-parameters
        self.residual = dict(residual or {})
        for port, value in self.residual.items():
            stamp(self.capacitance, self.index[port], ground, value)

        # port terminations, used by the driven circuit only
        self.termination = np.zeros((ground + 1, ground + 1))
        for port in PORTS:
            stamp(self.termination, self.index[port], ground, 1 / Z0)

        self.conductance = self.conductance[:ground, :ground]
        self.capacitance = self.capacitance[:ground, :ground]
        self.termination = self.termination[:ground, :ground]
        self.injection = self.injection[:ground]

        # index pairs for stamping the arms' Jacobians
        size = self.size
        self._flat = lambda rows, columns: rows * (size + 1) + columns

    def evaluate(self, voltages):
        """Charges, resistive currents leaving each node, and their Jacobians (no port terminations)."""
        size = self.size
        extended = np.append(voltages, 0.0)
        drain, source, gate = extended[self.drains], extended[self.sources], extended[self.gates]
        d, s, g = self.drains, self.sources, self.gates

        # nonlinear arm parts
        gate_body = gate - extended[self.bodies] if self.bodies is not None else None
        current, g_drain, g_source, g_body = self.arms.channel(gate - drain, gate - source, gate_body)
        off_charge, off_capacitance = self.arms.off(drain - source)
        q_source, c_source = self.arms.gate(gate - source)
        q_drain, c_drain = self.arms.gate(gate - drain)

        currents = np.bincount(d, current, size + 1) - np.bincount(s, current, size + 1)
        charges = (np.bincount(d, off_charge - q_drain, size + 1) - np.bincount(s, off_charge + q_source, size + 1)
                   + np.bincount(g, q_source + q_drain, size + 1))

        # Jacobians: current rows d (+) and s (-), columns d, s, g
        flat = self._flat
        rows = np.concatenate((d, d, d, s, s, s))
        columns = np.concatenate((d, s, g, d, s, g))
        partial = np.concatenate((g_drain, -g_source, g_source - g_drain + g_body))
        conductance = np.bincount(flat(rows, columns), np.concatenate((partial, -partial)), (size + 1) ** 2)
        if self.bodies is not None:
            conductance += np.bincount(flat(np.concatenate((d, s)), np.concatenate((self.bodies, self.bodies))),
                                       np.concatenate((-g_body, g_body)), (size + 1) ** 2)

        # charge Jacobian: off capacitance between d and s, gate capacitances g-s and g-d
        rows = np.concatenate((d, d, s, s, g, g, s, s, g, g, d, d))
        columns = np.concatenate((d, s, d, s, g, s, g, s, g, d, g, d))
        values = np.concatenate((off_capacitance, -off_capacitance, -off_capacitance, off_capacitance,
                                 c_source, -c_source, -c_source, c_source,
                                 c_drain, -c_drain, -c_drain, c_drain))
        capacitance = np.bincount(flat(rows, columns), values, (size + 1) ** 2)

        # body junctions to drain and source: rows b (+) and terminal (-), columns b and terminal
        if self.bodies is not None:
            b = self.bodies
            body = extended[b]
            for terminal, voltage in ((d, drain), (s, source)):
                j_current, j_conductance, j_charge, j_capacitance = self.arms.junctions(body - voltage)
                currents += np.bincount(b, j_current, size + 1) - np.bincount(terminal, j_current, size + 1)
                charges += np.bincount(b, j_charge, size + 1) - np.bincount(terminal, j_charge, size + 1)
                rows = np.concatenate((b, b, terminal, terminal))
                columns = np.concatenate((b, terminal, b, terminal))
                conductance += np.bincount(flat(rows, columns), np.concatenate(
                    (j_conductance, -j_conductance, -j_conductance, j_conductance)), (size + 1) ** 2)
                capacitance += np.bincount(flat(rows, columns), np.concatenate(
                    (j_capacitance, -j_capacitance, -j_capacitance, j_capacitance)), (size + 1) ** 2)

        conductance = conductance.reshape(size + 1, size + 1)[:size, :size] + self.conductance
        capacitance = capacitance.reshape(size + 1, size + 1)[:size, :size] + self.capacitance
        return (charges[:size] + self.capacitance @ voltages,
                currents[:size] + self.conductance @ voltages,
                capacitance, conductance)

    def source(self, time):
        return self.injection

    def operating_point(self):
        guess = np.zeros(self.size)
        return operating_point(_Driven(self, 0.0), guess)

    def port_admittance(self, frequencies, voltages=None):
        """Y of the three ports ANT, TX, RX, linearised at the operating point."""
        if voltages is None:
            voltages = self.operating_point()
        _, _, capacitance, conductance = self.evaluate(voltages)
        if np.any(np.diag(capacitance) <= 0):
            empty = [self.nodes[n] for n in np.flatnonzero(np.diag(capacitance) <= 0)]
            raise ModelError(f"nodes {empty} hold no capacitance; check the port shunts and tables")
        ports = [self.index[port] for port in PORTS]
        inner = [n for n in range(self.size) if n not in ports]
        result = []
        for frequency in np.atleast_1d(frequencies):
            full = conductance + 2j * np.pi * frequency * capacitance
            reduced = full[np.ix_(ports, ports)] - full[np.ix_(ports, inner)] @ np.linalg.solve(
                full[np.ix_(inner, inner)], full[np.ix_(inner, ports)])
            result.append(reduced)
        return np.array(result)

    def sparameters(self, frequencies):
        return np.array([s_from_y(y) for y in self.port_admittance(frequencies)])


class _Driven:
    """The switch with its 50 ohm ports and a sine of available power at TX."""

    def __init__(self, switch, amplitude, frequency=FREQUENCY):
        self.switch = switch
        self.size = switch.size
        self.amplitude = amplitude
        self.frequency = frequency
        self.tx = switch.index["tx"]

    def evaluate(self, voltages):
        charge, current, capacitance, conductance = self.switch.evaluate(voltages)
        return (charge, current + self.switch.termination @ voltages,
                capacitance, conductance + self.switch.termination)

    def source(self, time):
        injection = self.switch.injection.copy()
        injection[self.tx] += self.amplitude * np.sin(2 * np.pi * self.frequency * time) / Z0
        return injection


def build(tables, mode, wiring):
    """The switch in a mode, with the port shunts that close its Y on the core's at 2.4 GHz."""
    bare = Switch(tables, mode, wiring)
    core = y_from_s(tables.sparameters[mode].at(FREQUENCY))
    model = bare.port_admittance([FREQUENCY])[0]
    omega = 2 * np.pi * FREQUENCY
    residual = {port: float((core[number] - model[number]).sum().imag / omega) for number, port in enumerate(PORTS)}
    return Switch(tables, mode, wiring, residual)


def s_from_y(admittance, impedance=Z0):
    identity = np.eye(admittance.shape[0])
    return (identity - impedance * admittance) @ np.linalg.inv(identity + impedance * admittance)


def y_from_s(scattering, impedance=Z0):
    identity = np.eye(scattering.shape[0])
    return (identity - scattering) @ np.linalg.inv(identity + scattering) / impedance


def _db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ModelError("a transmission or reflection is zero or not finite")
    return -20 * np.log10(magnitude)


def small_signal_figures(s_tx, s_rx, temperature_c):
    """Losses, isolation, return losses (positive dB) and passive NF from S of both modes (ports ANT, TX, RX).

    The noise figure treats the RX path as a passive network at one temperature T:
    F = 1 + (T / 290 K)(1 / GA - 1), GA the available gain from ANT to RX with
    50 ohm at ANT and TX.
    """
    s_tx, s_rx = np.asarray(s_tx), np.asarray(s_rx)
    temperature = temperature_c + 273.15
    available_gain = np.abs(s_rx[..., 2, 0]) ** 2 / (1 - np.abs(s_rx[..., 2, 2]) ** 2)
    if np.any(available_gain <= 0) or np.any(available_gain > 1 + 1e-9):
        raise ModelError("the RX path's available gain is not between 0 and 1: it is not passive")
    return {
        "il_tx_db": _db(np.abs(s_tx[..., 0, 1])),
        "il_rx_db": _db(np.abs(s_rx[..., 2, 0])),
        "iso_db": _db(np.abs(s_tx[..., 2, 1])),
        "nf_db": 10 * np.log10(1 + temperature / T0 * (1 / available_gain - 1)),
        "rl_ant_tx_db": _db(np.abs(s_tx[..., 0, 0])),
        "rl_ant_rx_db": _db(np.abs(s_rx[..., 0, 0])),
    }


def emf_amplitude(power_dbm, resistance=Z0):
    """Peak EMF of a source of resistance whose available power is power_dbm."""
    return float(np.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10)))


def compression(switch, powers_dbm, reference_dbm=-10.0, steps=STEPS, until_db=None, step_db=1.0,
                limit_dbm=30.0, log=None):
    """Compression of the ANT fundamental against available power at TX, and ANT harmonics.

    After the given powers, the curve goes on in step_db steps until the
    compression reaches until_db (if given), and fails past limit_dbm.
    Returns a dict: power_dbm, compression_db (positive when compressed),
    h2_dbc and h3_dbc per power, and the solver's shooting steps.
    """
    powers = [float(p) for p in powers_dbm]
    if not powers or any(b <= a for a, b in zip(powers, powers[1:])):
        raise ModelError("compression powers must be given and increase")
    ant = switch.index["ant"]
    rest = switch.operating_point()
    period = 1 / FREQUENCY

    def solve(power, guess):
        driven = _Driven(switch, emf_amplitude(power))
        solution = periodic_steady_state(driven, guess, period, steps)
        wave = solution.voltages[:, ant]
        first = harmonic(wave, 1)
        return solution, abs(first) / driven.amplitude, wave, first

    reference, reference_gain, _, _ = solve(reference_dbm, rest)
    result = {"power_dbm": [], "compression_db": [], "h2_dbc": [], "h3_dbc": [], "iterations": []}
    state, state_power = reference.voltages[0], reference_dbm
    index = 0
    while True:
        if index < len(powers):
            power = powers[index]
        elif until_db is not None and result["compression_db"][-1] < until_db:
            power = result["power_dbm"][-1] + step_db
            if power > limit_dbm:
                raise ModelError(f"compression stays below {until_db} dB up to {limit_dbm} dBm")
        else:
            break
        index += 1

        # start from the last state, scaled to the new drive
        scale = 10 ** ((power - state_power) / 20)
        solution, gain, wave, first = solve(power, rest + (state - rest) * scale)
        state, state_power = solution.voltages[0], power
        result["power_dbm"].append(power)
        result["compression_db"].append(float(20 * np.log10(reference_gain / gain)))
        result["h2_dbc"].append(float(20 * np.log10(abs(harmonic(wave, 2)) / abs(first))))
        result["h3_dbc"].append(float(20 * np.log10(abs(harmonic(wave, 3)) / abs(first))))
        result["iterations"].append(solution.iterations)
        if log:
            log(f"{power:5.1f} dBm: compression {result['compression_db'][-1]:.4f} dB, "
                f"{solution.iterations} shooting steps")
    return result


def one_db_point(powers_dbm, compression_db, level=1.0):
    """Input power where the compression first reaches level, by linear interpolation."""
    powers = np.asarray(powers_dbm, dtype=float)
    values = np.asarray(compression_db, dtype=float)
    if powers.size != values.size or powers.size < 2:
        raise ModelError("compression curve is empty or its lists differ in length")
    if np.any(np.diff(powers) <= 0):
        raise ModelError("compression powers must increase")
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise ModelError(f"compression stays below {level} dB up to {powers[-1]} dBm")
    first = above[0]
    if first == 0:
        raise ModelError(f"compression is already {values[0]:.2f} dB at the first power {powers[0]} dBm")
    p0, p1, c0, c1 = powers[first - 1], powers[first], values[first - 1], values[first]
    return float(p0 + (level - c0) * (p1 - p0) / (c1 - c0))
