#------------------------------------------------------------------------------
# plant.py   per-edge analog core seen by the control logic
#------------------------------------------------------------------------------
"""The analog side of hohmdll as the control logic sees it, one reference edge at a time.

The logic bench calls Plant.edge() at every rising edge of REF with the control
levels that the logic held just before it, and drives the returned WRAP times,
EARLY, LATE, VLO and VHI back into the logic. EARLY and LATE are latches, set
FLAG_SET_S after the REF edge and cleared when the next window opens, a
quarter of a ring period before the next edge.
"""

import json
import math
from dataclasses import dataclass, field

import numpy as np


class PlantError(ValueError):
    """A parameter file that is missing, incomplete or not numeric."""


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
SCALARS = (
    "f_ref_hz", "icp_up_a", "icp_dn_a", "c_f", "leak_a", "acq_dv_up_v", "acq_dv_dn_v",
    "pd_offset_s", "flag_s", "preset_v", "vlo_v", "vhi_v", "vwin_ready_s",
)
POSITIVE = ("f_ref_hz", "icp_up_a", "icp_dn_a", "c_f", "acq_dv_up_v", "acq_dv_dn_v", "flag_s")
BANDS = 8

# Detector flag latch, set after the REF edge
FLAG_SET_S = 0.3e-9

# Start codes of the select counter, from the N table of the README
N_CODES = {7: 0b0110, 8: 0b0011, 9: 0b1001, 10: 0b0100,
           11: 0b0010, 12: 0b0001, 13: 0b1000, 14: 0b1100}
CODE_N = {code: n for n, code in N_CODES.items()}


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlantError(f"{name} is not a finite number: {value!r}")
    return float(value)


def check_params(params):
    """Return a checked copy of a parameter dictionary, or raise PlantError."""
    if not isinstance(params, dict):
        raise PlantError("parameter set is not a JSON object")
    missing = [key for key in SCALARS + ("source", "corner", "vctrl_v", "band_f_hz")
               if key not in params]
    if missing:
        raise PlantError("missing keys: " + ", ".join(missing))
    if not isinstance(params["source"], str) or not params["source"].strip():
        raise PlantError("source must name the run the figures come from")
    if not isinstance(params["corner"], str) or not params["corner"].strip():
        raise PlantError("corner must be a name")

    checked = dict(params)
    for key in SCALARS:
        checked[key] = _number(params[key], key)
    for key in POSITIVE:
        if checked[key] <= 0:
            raise PlantError(f"{key} must be positive")
    if checked["vwin_ready_s"] < 0:
        raise PlantError("vwin_ready_s must not be negative")

    grid = params["vctrl_v"]
    if not isinstance(grid, list) or len(grid) < 2:
        raise PlantError("vctrl_v needs at least two points")
    grid = [_number(v, "vctrl_v") for v in grid]
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise PlantError("vctrl_v must be ascending")

    bands = params["band_f_hz"]
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise PlantError(f"band_f_hz needs {BANDS} lists")
    table = []
    for index, curve in enumerate(bands):
        if not isinstance(curve, list) or len(curve) != len(grid):
            raise PlantError(f"band {index} does not match the vctrl_v grid")
        curve = [_number(f, f"band_f_hz[{index}]") for f in curve]
        if any(f <= 0 for f in curve):
            raise PlantError(f"band {index} has a frequency that is not positive")
        if curve[-1] <= curve[0]:
            raise PlantError(f"band {index} does not rise with VCTRL")
        table.append(curve)

    if not checked["vlo_v"] < checked["preset_v"] < checked["vhi_v"]:
        raise PlantError("preset_v must lie between vlo_v and vhi_v")

    checked["vctrl_v"] = grid
    checked["band_f_hz"] = table
    return checked


def load_params(path):
    """Read and check a plant parameter file."""
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise PlantError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise PlantError(f"{path} is not JSON: {error}") from error
    return check_params(params)


#------------------------------------------------------------------------------
# Plant
#------------------------------------------------------------------------------
@dataclass
class Controls:
    """Logic outputs toward mdll_core, as levels just before a REF rising edge."""

    en: int = 0
    ringen: int = 0
    cntrstn: int = 0
    pdrstn: int = 0
    injen: int = 0
    n_code: int = N_CODES[14]
    band: int = 0
    acqup: int = 0
    acqdn: int = 0
    pumpen: int = 0
    preset: int = 0
    hold: int = 0


@dataclass
class EdgeResult:
    """What the core returns to the logic for the reference period that follows an edge."""

    wrap_times_s: list = field(default_factory=list)
    early: int = 0
    late: int = 0
    flag_set_s: float = FLAG_SET_S
    flag_clear_s: float = None
    vlo: int = 0
    vhi: int = 0
    error_s: float = None


class Plant:
    """Ring, select counter, detector, pump and loop filter at reference-edge resolution."""

    def __init__(self, params, frequency_scale=1.0):
        self.params = check_params(params)
        self.grid = np.array(self.params["vctrl_v"])
        self.table = np.array(self.params["band_f_hz"]) * frequency_scale
        self.t_ref = 1.0 / self.params["f_ref_hz"]
        self.vctrl = self.params["preset_v"]
        self.v_min = self.params["vlo_v"] - 0.1
        self.v_max = self.params["vhi_v"] + 0.1
        self.parked = True
        self.aligned = False
        self.phase = 0.0
        self.early = 0
        self.late = 0
        self.en_cycles = 0

    def frequency(self, band, vctrl=None):
        """Free-running ring frequency, held at the grid's ends beyond them."""
        vctrl = self.vctrl if vctrl is None else vctrl
        return float(np.interp(vctrl, self.grid, self.table[band]))

    def predicted_bands(self, n):
        """Bands that the SAR can leave with at the preset point, given its count resolution."""
        preset = self.params["preset_v"]
        target = n * self.params["f_ref_hz"]
        result = set()
        for tolerance in (-1.0 / 32, 0.0, 1.0 / 32):
            limit = target * (1 + tolerance)
            slower = [b for b in range(BANDS) if self.frequency(b, preset) <= limit]
            result.add(max(slower) if slower else 0)
        return sorted(result)

    def reachable_bands(self, n):
        """Bands whose tuning curve passes N times the reference between vlo_v and vhi_v."""
        target = n * self.params["f_ref_hz"]
        low, high = self.params["vlo_v"], self.params["vhi_v"]
        points = [low] + [v for v in self.params["vctrl_v"] if low < v < high] + [high]
        result = []
        for band in range(BANDS):
            curve = [self.frequency(band, v) for v in points]
            if min(curve) <= target <= max(curve):
                result.append(band)
        return result

    def error(self, n, band):
        """N ring periods minus one reference period, FB late positive."""
        return n / self.frequency(band) - self.t_ref

    def _charge(self, width_s):
        p = self.params
        if width_s > 0:
            self.vctrl += p["icp_up_a"] * width_s / p["c_f"]
        else:
            self.vctrl += p["icp_dn_a"] * width_s / p["c_f"]

    def edge(self, c):
        """Advance one reference period from a REF rising edge and return the core's outputs."""
        p = self.params
        n = CODE_N.get(c.n_code)
        if n is None:
            raise PlantError(f"select counter start code {c.n_code:04b} is not in the N table")
        result = EdgeResult(flag_clear_s=self.t_ref)
        running = c.en and c.ringen
        pump = c.en and c.pumpen and not c.hold
        self.en_cycles = self.en_cycles + 1 if c.en else 0

        # Loop filter
        if c.preset:
            self.vctrl = p["preset_v"]
        elif c.hold:
            self.vctrl -= p["leak_a"] / p["c_f"] * self.t_ref
        elif pump and not c.injen and c.pdrstn:
            # pd arms its cells from PDRSTN, so a request fires only with it high
            if c.acqup:
                self.vctrl += p["acq_dv_up_v"]
            if c.acqdn:
                self.vctrl -= p["acq_dv_dn_v"]

        # Injection window at this edge
        if not running:
            self.parked = True
            self.aligned = False
            self.phase = 0.0
            self.early = self.late = 0
        elif c.injen and c.cntrstn:
            if self.parked:
                self.aligned = True
                self.early = self.late = 0
            elif c.pdrstn and self.aligned:
                t_ring = 1.0 / self.frequency(c.band)
                error = self.error(n, c.band)
                relative = error - p["pd_offset_s"]
                result.error_s = error
                if abs(error) < t_ring / 4:
                    if pump and not c.preset:
                        self._charge(relative)
                    self.early = int(relative > p["flag_s"])
                    self.late = int(relative < -p["flag_s"])
                else:
                    self.early = int(error > 0)
                    self.late = int(error <= 0)
            elif c.pdrstn:
                # free-running ring: the window misses the REF edge
                self.early = int(self.error(n, c.band) > 0)
                self.late = 1 - self.early
            else:
                self.early = self.late = 0
            self.parked = False
        else:
            self.parked = False
            self.aligned = False
            self.early = self.late = 0

        self.vctrl = min(max(self.vctrl, self.v_min), self.v_max)
        result.early, result.late = self.early, self.late
        if running:
            result.flag_clear_s = self.t_ref - 0.25 / self.frequency(c.band)
        if self.en_cycles * self.t_ref >= p["vwin_ready_s"] * (1 - 1e-9):
            result.vlo = int(self.vctrl < p["vlo_v"])
            result.vhi = int(self.vctrl > p["vhi_v"])

        # Select counter: WRAP once every N ring periods
        if running and c.cntrstn:
            f_ring = self.frequency(c.band)
            if self.aligned and c.injen:
                result.wrap_times_s = [min(n / f_ring, self.t_ref) / 2]
            else:
                end = self.phase + f_ring * self.t_ref
                for count in range(1, int(end // n) + 1):
                    result.wrap_times_s.append((count * n - self.phase) / f_ring)
                self.phase = end - n * (end // n)
        return result

    def stopped_reference(self, duration_s, c):
        """VCTRL and alignment after the reference has been missing for duration_s."""
        p = self.params
        n = CODE_N[c.n_code]
        running = c.en and c.ringen
        if not running:
            return
        self.aligned = False
        if not (c.injen and c.cntrstn and c.pdrstn and c.pumpen and not c.hold):
            return

        # Every window now holds an FB edge without its REF edge, so each gives
        # a DN pulse as long as the window allows.
        time = 0.0
        while time < duration_s and self.vctrl > self.v_min:
            t_ring = 1.0 / self.frequency(c.band)
            self._charge(-t_ring / 4)
            time += n * t_ring
        self.vctrl = max(self.vctrl, self.v_min)
        self.early, self.late = 0, 1
