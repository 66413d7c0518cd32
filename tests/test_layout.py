"""The substrate-tie reach that every floor plan meets before it is written (LU.b), on small
blocks drawn here: one NMOS diffusion with ties placed about it."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import shapes  # noqa: E402


def block(*ties, length=30.0, well=None):
    """An N+ diffusion from x = 0 to length, 0.3 um high, with substrate ties of 0.3 by 1 um whose
    lower left corners are at the given x, or (x, y), with y 0.6 um where it is not given."""
    cell = gdstk.Cell("block")
    shapes.box(cell, shapes.ACTIV, 0, 0, length, 0.3)
    for tie in ties:
        x, y = tie if isinstance(tie, tuple) else (tie, 0.6)
        shapes.box(cell, shapes.ACTIV, x, y, x + 0.3, y + 1.0)
        shapes.box(cell, shapes.PSD, x - 0.03, y - 0.03, x + 0.33, y + 1.03)
    if well:
        shapes.box(cell, shapes.NWELL, *well)
    return cell


def test_ties_at_both_ends_reach_every_part():
    assert shapes.far_from_ties(block(-0.6, 30.3)) == []


def test_one_tie_leaves_the_far_end():
    far = shapes.far_from_ties(block(30.3))
    assert len(far) == 1
    (x0, _), (x1, _) = far[0]
    assert x0 == pytest.approx(0.0)
    assert 10.0 < x1 < 10.7


def test_distance_is_measured_round_a_corner():
    # A tie up and to the right of a short diffusion: from the diffusion's lower left corner to
    # the tie's is 19.94 um, within the reach; 0.1 um further each way, 20.08 um, beyond it,
    # though still within 20 um along each axis.
    assert shapes.far_from_ties(block((14.1, 14.1), length=0.1)) == []
    assert len(shapes.far_from_ties(block((14.2, 14.2), length=0.1))) == 1


def test_diffusion_in_nwell_needs_no_tie():
    assert shapes.far_from_ties(block(well=(-0.31, -0.31, 30.31, 0.61))) == []


def test_tie_in_nwell_is_no_tie():
    assert len(shapes.far_from_ties(block(30.3, well=(30.0, 0.3, 31.0, 2.0)))) == 1


def test_write_refuses_a_block_out_of_reach(tmp_path):
    with pytest.raises(SystemExit, match="LU.b"):
        shapes.write(block(30.3), tmp_path / "block.gds")
    assert not (tmp_path / "block.gds").exists()
