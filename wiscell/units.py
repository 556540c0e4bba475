"""Lengths on the manufacturing grid"""

GRID_NM = 5


class RuleError(ValueError):
    """A length that breaks the grid or a design rule."""


def length(name: str, value, minimum: int = 0, rule: str = "") -> int:
    """Return value as an integer length in nm after checking it.

    The value must be an int (bool is refused), non-negative, on the 5 nm grid
    and at least minimum; rule names the rule that sets the minimum.
    """
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{name} = {value!r} is not an integer length in nm")
    if value < 0:
        raise RuleError(f"{name} = {value} nm is negative")
    if value % GRID_NM:
        raise RuleError(f"{name} = {value} nm is off the {GRID_NM} nm grid")
    if value < minimum:
        why = f" ({rule})" if rule else ""
        raise RuleError(f"{name} = {value} nm is below the minimum of {minimum} nm{why}")
    return value


def count(name: str, value, minimum: int = 1) -> int:
    """Return value as a checked whole count."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{name} = {value!r} is not a whole number")
    if value < minimum:
        raise RuleError(f"{name} = {value} is below the minimum of {minimum}")
    return value


def um(value_nm: int) -> float:
    """Convert nm to um."""
    return value_nm / 1000.0


def um_text(value_nm: int) -> str:
    """Format nm as um for netlists and LEF, without float noise."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text or "0"


def snap_up(value_nm: int) -> int:
    """Round a length up to the grid."""
    return -(-value_nm // GRID_NM) * GRID_NM


def snap_down(value_nm: int) -> int:
    """Round a length down to the grid."""
    return value_nm - value_nm % GRID_NM
