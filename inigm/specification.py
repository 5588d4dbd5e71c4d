import itertools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/csa.limits.toml")
BENCHES = ("pulse", "noise", "supply", "loop", "powerup")

# conditions of an at table
SETTINGS = ("cd", "qin", "cload", "high_gain", "fast", "ramp")
CONDITIONS = SETTINGS + ("vdd", "temp")
RENAMED = {"temp": "temperature"}


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    at: tuple
    samples: int
    stretch: bool
    corners: tuple | None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def simulated(self):
        return self.bench in BENCHES

    def combinations(self):
        """Every combination of the at table's values, as the runner's conditions."""
        keys = [RENAMED.get(key, key) for key, _ in self.at]
        return [dict(zip(keys, values)) for values in itertools.product(*(values for _, values in self.at))]

    def varying(self, conditions):
        """The conditions of one combination that take more than one value in this row."""
        shown = [RENAMED.get(key, key) for key, values in self.at if len(values) > 1]
        return " ".join(f"{key}={conditions[key]}" for key in shown)

    def meets(self, value):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecificationError(f"{self.name}: figure {value!r} is not a finite number")
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def margin(self, value):
        """How far a figure lies inside its nearer limit, in the row's unit; negative where it misses."""
        self.meets(value)
        distances = [value - self.minimum] if self.minimum is not None else []
        if self.maximum is not None:
            distances.append(self.maximum - value)
        return min(distances)

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.maximum is not None:
            return f"{self.maximum:g}{unit} or less"
        return f"{self.minimum:g}{unit} or more"


def _bound(entry, key, where):
    if key not in entry:
        return None
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{where}: {key} {value!r} is not a number")
    return float(value)


def _at(entry, where):
    table = entry.get("at", {})
    if not isinstance(table, dict):
        raise SpecificationError(f"{where}: at is not a table")
    pairs = []
    for key, value in table.items():
        if key not in CONDITIONS:
            raise SpecificationError(f"{where}: at names {key}, which no bench takes ({', '.join(CONDITIONS)})")
        values = value if isinstance(value, list) else [value]
        if not values or any(isinstance(item, (bool, list, dict)) for item in values):
            raise SpecificationError(f"{where}: at.{key} = {value!r} is no value or list of values")
        pairs.append((key, tuple(str(item) for item in values)))
    return tuple(pairs)


def load(limits=LIMITS, error=SpecificationError):
    """The tables of a limits file; an unreadable file raises error."""
    path = Path(limits)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as reason:
        raise error(f"cannot read {path}: {reason}") from reason


def read_rows(limits=LIMITS):
    """The [[spec]] rows of a limits file, in its order."""
    path = Path(limits)
    table = load(path)
    entries = table.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecificationError(f"{path} has no [[spec]] rows")

    # rows in the file's order
    rows, names = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path}: row {entry.get('name', number)}"
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not name:
            raise SpecificationError(f"{path}: row {number} has no name")
        if name in names:
            raise SpecificationError(f"{where} is listed twice")
        names.add(name)
        if not isinstance(figure, str) or figure.count(".") != 1 or not all(figure.split(".")):
            raise SpecificationError(f"{where}: figure {figure!r} is not BENCH.NAME")
        minimum, maximum = _bound(entry, "min", where), _bound(entry, "max", where)
        if minimum is None and maximum is None:
            raise SpecificationError(f"{where} has neither min nor max")
        if minimum is not None and maximum is not None and minimum > maximum:
            raise SpecificationError(f"{where}: min {minimum:g} is above max {maximum:g}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise SpecificationError(f"{where}: samples {samples!r} is not a count")
        corners = entry.get("corners")
        if corners is not None and (not isinstance(corners, list) or not all(isinstance(c, str) for c in corners)):
            raise SpecificationError(f"{where}: corners {corners!r} is not a list of names")
        rows.append(Row(name=name, figure=figure, minimum=minimum, maximum=maximum, unit=str(entry.get("unit", "")),
                        at=_at(entry, where), samples=samples, stretch=bool(entry.get("stretch", False)),
                        corners=tuple(corners) if corners is not None else None))
    return rows


def runs(rows, corner):
    """The distinct bench runs that the rows simulated at a corner need, in the rows' order."""
    found = {}
    for row in rows:
        if row.simulated and not row.samples and (row.corners is None or corner in row.corners):
            for conditions in row.combinations():
                found.setdefault(run_key(row.bench, conditions), (row.bench, conditions))
    return list(found.values())


MET, UNMET, STRETCH_UNMET = "met", "UNMET", "unmet (stretch)"
RESULTS = (MET, UNMET, STRETCH_UNMET)


@dataclass(frozen=True)
class Verdict:
    """One combination of a row's at table, judged from its bench run."""
    row: Row
    conditions: dict
    value: float | None = None
    error: str | None = None

    @property
    def met(self):
        return self.error is None and self.row.meets(self.value)

    @property
    def result(self):
        if self.error is not None:
            return f"error: {self.error}"
        if self.met:
            return MET
        return STRETCH_UNMET if self.row.stretch else UNMET


def judge(row, results):
    """A verdict for each combination of a row's at table.

    results maps run_key(bench, conditions) to the bench's figures or to the exception of its run;
    a run that printed no figure for the row is an error of the row.
    """
    verdicts = []
    for conditions in row.combinations():
        outcome = results.get(run_key(row.bench, conditions))
        if outcome is None:
            verdicts.append(Verdict(row, conditions, error=f"bench {row.bench} was not run"))
        elif isinstance(outcome, Exception):
            verdicts.append(Verdict(row, conditions, error=str(outcome)))
        elif row.quantity not in outcome:
            verdicts.append(Verdict(row, conditions, error=f"bench {row.bench} printed no {row.quantity}"))
        else:
            verdicts.append(Verdict(row, conditions, value=outcome[row.quantity]))
    return verdicts


def worst(verdicts):
    """The verdict that a row stands or falls by: a failed run, else the least margin, the first of equals."""
    if not verdicts:
        raise SpecificationError("no verdicts to choose the worst of")
    failed = [verdict for verdict in verdicts if verdict.error is not None]
    if failed:
        return failed[0]
    return min(verdicts, key=lambda verdict: verdict.row.margin(verdict.value))


def run_key(bench, conditions):
    return bench, tuple(sorted(conditions.items()))


def conditions(bench, limits=LIMITS):
    """The conditions of the first row of the specification table that a bench serves."""
    for row in read_rows(limits):
        if row.bench == bench and not row.samples:
            return row.combinations()[0]
    raise SpecificationError(f"{limits} has no row for bench {bench}")
