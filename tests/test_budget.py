"""The gate's work held by counts (issue 23): ngspice runs and the points they computed (time
steps, frequency and sweep points), never by seconds. The gate test runs last (conftest moves
it there) and reads the session's own profile (filtertune/profile.py), so it counts every
simulation the gate ran before it."""
import pytest

from filtertune import ngspice, profile

# The gate's work at bfbe72b (826 ngspice runs, 1 401 670 points: its profile; d093b60 ran 820
# and 1 400 208, docs/gate_time.md; the six more are the good circuits beside issue 40's planted
# cases), and ten more runs since: the device characterisation's mismatch decks of three
# samples each (tests/test_mc.py), and the VM section's operating points from the nodesets,
# cold and with the planted loose reltol at two corners (tests/test_solver_setup.py, eight
# runs of one point each), and the check of the f0 targets' floor section at three corners with
# its tt cross-checks (issue 46, tests/test_targets.py: 48 runs, 56 871 points); the points
# (1 401 670 + 56 871) plus 5 % for the adaptive step counts of another host: every row of every
# design at every sign-off corner and operating point. Then the behavioural model's check
# (issue 47, tests/test_behav.py): 16 runs and 3 030 points (fixed AC grids: 15 decks of 202
# points and one that must not run; about 2 CPU s). Issue 45 added 13 runs and 53 345
# points (+5 %: 56 012): case c-04's deck (1 run, 30 895 points), the four planted THD drive
# faults (12 runs, 18 540 points) and the THD rows' own transient in place of the half-step
# run (1 800 points for 1 409, in ten cross-check decks), docs/gate_time.md. The gate of a038afe
# (2 cores, docs/gate_time.md, "Supply wiring") ran 916 ngspice runs and 1 517 474 points.
# Issue 52: the model's check over the tuning sweep (17 runs and 29 088 points for 16 and 3 030:
# its profile) and case c-05's own decks (4 runs, 22 019 points); issue 53: case c-06 (two
# operating points, the planted header's AC bench and supply transient: 4 runs, 712 points).
# The gate of c7b9ed3 (2 cores, docs/gate_time.md) ran 925 ngspice runs (936 counted there: its
# 11 OpenROAD LEF reads were taken for ngspice runs, which profile.work no longer does) and
# 1 566 263 points (1 517 474 + 26 058 + 22 019 + 712): the runs are that count, the points it
# plus 5 %.
# A change that adds work raises these in the same commit, with its profile in
# docs/gate_time.md; the README quotes them (tests/test_readme.py holds it to them). (The counts
# do not see a deck made cheaper per point, as the merged units after layout are: the CPU
# seconds of the profile do.)
BUDGET = {"ngspice_runs": 925, "points": 1_644_576}


def _rec(kind="AC", points=10, tool="ngspice"):
    return {"kind": kind, "design": "eff1", "corner": "tt", "cpu_s": 1.0, "points": points,
            "tool": tool}


def test_work_at_the_budget_passes_one_past_fails():
    at = [_rec(points=6), _rec(points=4)]
    assert profile.over_budget(at, {"ngspice_runs": 2, "points": 10}) == []
    assert profile.over_budget(at + [_rec(points=0)], {"ngspice_runs": 2, "points": 10}) \
        == ["ngspice_runs: 3 > 2"]
    assert profile.over_budget([_rec(points=6), _rec(points=5)],
                               {"ngspice_runs": 2, "points": 10}) == ["points: 11 > 10"]


def test_layout_tool_runs_are_not_simulations():
    recs = [_rec(), _rec("DRC (Magic)", 0, "magic"), _rec("LVS (netgen)", 0, "netgen")]
    assert profile.work(recs) == {"ngspice_runs": 1, "points": 10}


@pytest.mark.parametrize("order", [0, 1])
def test_a_run_counts_by_its_program_not_its_kind(order):
    """A tool kind no list names (OpenROAD's LEF read, issue 54) is not an ngspice run, and an
    ngspice deck of a kind never seen before is one; in either order."""
    recs = [_rec("LEF read (OpenROAD)", 0, "openroad"), _rec("a kind of its own", 7)]
    recs = recs[::-1] if order else recs
    assert profile.work(recs) == {"ngspice_runs": 1, "points": 7}


def test_a_profile_without_simulations_fails():
    assert profile.over_budget([], {"ngspice_runs": 5, "points": 5}) \
        == ["no ngspice run in the profile"]
    assert profile.over_budget([_rec("DRC (KLayout)", 0, "klayout")],
                               {"ngspice_runs": 5, "points": 5})


def test_points_of_a_run_and_of_a_deck_that_stops_and_resumes():
    log = ("No. of Data Rows : 608\nx = 1\nNo. of Data Rows : 200\n"
           "data_rows           =  5.373200e+04\n")
    assert ngspice.points(log) == 608 + 200 + 53732
    assert ngspice.points("tend = 1.4e-05\n") == 0


def test_a_garbled_record_fails():
    with pytest.raises(KeyError):
        profile.work([{"kind": "AC", "design": "eff1"}])
    with pytest.raises(KeyError):                   # a record that does not name its program
        profile.work([{k: v for k, v in _rec().items() if k != "tool"}])


def test_gate_work_within_its_budget():
    """Last test of the session: the gate's ngspice runs and points, within BUDGET."""
    from conftest import PROFILE
    assert PROFILE.is_dir(), f"no profile of this session at {PROFILE}"
    records = profile.load(PROFILE)
    w = profile.work(records)
    print(f"gate work: {w} (budget {BUDGET})")
    assert not profile.over_budget(records, BUDGET), (w, BUDGET)
