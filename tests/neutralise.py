"""pytest plugin for tests/test_damage_suite.py: removes one check, as a careless
edit would, so that the damage suite must report its case NOT CAUGHT.

Loaded with `-p neutralise` (tests/ on PYTHONPATH) and PAIR_AUDIT_NEUTRALISE=<check>.
It patches at import, before the test modules import the functions by name.
Never loaded by the ordinary run."""
import os

CHECK = os.environ.get("PAIR_AUDIT_NEUTRALISE", "")


def _apply(check):
    if check == "lef":            # the LEF compare and pin-on-shape check made no-ops
        from pair_audit.library import lef
        lef.diff = lambda committed, fresh: []
        lef.pins_on_shapes = lambda lef_text, gds_dir: []
    elif check == "drc":          # the kit DRC result reader finds no violations
        from pair_audit import results as checks
        checks.drc_markers = lambda lyrdb: {}
    elif check == "lvs":          # the kit LVS verdict always "match"
        from pair_audit import results as checks
        checks.lvs_result = lambda lvsdb, log_text="": (True, ["(neutralised) Match"])
    elif check == "liberty":      # the arc re-simulation accepts any difference
        from pair_audit.library import liberty
        orig = liberty.check_arc

        def check_arc(*a, **k):
            k["tol"] = 1e9
            return orig(*a, **k)
        liberty.check_arc = check_arc
    elif check == "libverify":    # the independent Liberty check finds nothing
        from pair_audit.library import libverify
        orig = libverify.verify_cell

        def verify_cell(*a, **k):
            r = orig(*a, **k)
            r["findings"] = []
            return r
        libverify.verify_cell = verify_cell
    elif check == "frame":        # the frame deck's results read as "no markers"
        from pair_audit.checks import frame
        orig = frame.read_frame_lyrdb

        def read(*a, **k):
            found = orig(*a, **k)
            for f in found.values():
                f["count"], f["all"], f["markers"] = 0, [], []
            return found
        frame.read_frame_lyrdb = read
    else:
        raise RuntimeError(f"PAIR_AUDIT_NEUTRALISE: unknown check {check!r}")


_apply(CHECK)


def pytest_report_header(config):
    return f"neutralised check: {CHECK}"
