# Figures not yet met

The one list of what the library or its tools do not yet reach: a row per figure, with
the goal, what was measured last and the issue that carries it. A test may be skipped
only when its skip reason cites a row of this table as `unmet: <id>`;
tests/conftest.py (tests/unmet.py) fails the run on any other skip. `.ci/run` prints
this file at the end of every run. No release tag while the table holds a row.

| id | what | goal | measured now | issue |
|---|---|---|---|---|
