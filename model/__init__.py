"""DIOTRA output model"""

from .ldo import (  # noqa: F401
    CODES,
    FULL_SCALE,
    RESET_CODE,
    TAPS,
    Model,
    ModelError,
    Parts,
    draw_parts,
    search,
    tap,
    three_sigma_pct,
    worst_gap_pct,
)
