import numbers
import re
from pathlib import Path

COLUMNS = ("process", "res", "bias_code", "rtap_code")
BIAS_CODES = range(16)
RTAP_CODES = range(4)


class TrimError(ValueError):
    pass


def _code(text, codes, name, where):
    if not re.fullmatch(r"[+-]?\d+", text):
        raise TrimError(f"{where}: {name} {text!r} is not an integer")
    value = int(text)
    if value not in codes:
        raise TrimError(f"{where}: {name} {value} is outside {codes.start}..{codes.stop - 1}")
    return value


def read_table(path):
    """All entries of a trim table as {(process, res): (bias_code, rtap_code)}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error

    # header
    rows = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not rows:
        raise TrimError(f"{path} is empty")
    number, line = rows[0]
    header = tuple(field.strip() for field in line.split(","))
    if header != COLUMNS:
        raise TrimError(f"{path}:{number}: header {line!r} is not {','.join(COLUMNS)}")

    # entries
    table = {}
    for number, line in rows[1:]:
        where = f"{path}:{number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise TrimError(f"{where}: {len(fields)} fields, not {len(COLUMNS)}")
        process, res, bias_text, rtap_text = fields
        if not process or not res:
            raise TrimError(f"{where}: empty process or res")
        key = (process, res)
        if key in table:
            raise TrimError(f"{where}: entry {process},{res} is listed twice")
        table[key] = (_code(bias_text, BIAS_CODES, "bias_code", where),
                      _code(rtap_text, RTAP_CODES, "rtap_code", where))
    return table


def read_trim(path, process, res):
    """Bias and rtap codes of one entry of the trim table."""
    table = read_table(path)
    try:
        return table[(process, res)]
    except KeyError:
        raise TrimError(f"{path} has no entry for process {process}, res {res}") from None


def code_bits(bias_code, rtap_code):
    """Port levels of the two codes, bias3 and rtap1 the most significant bits."""
    for name, value, codes in (("bias_code", bias_code, BIAS_CODES), ("rtap_code", rtap_code, RTAP_CODES)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value not in codes:
            raise TrimError(f"{name} {value!r} is outside {codes.start}..{codes.stop - 1}")
    bits = {f"bias{bit}": (int(bias_code) >> bit) & 1 for bit in range(4)}
    bits.update({f"rtap{bit}": (int(rtap_code) >> bit) & 1 for bit in range(2)})
    return bits
