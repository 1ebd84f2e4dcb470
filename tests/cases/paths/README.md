# Path-check cases

These inputs exercise the mapping check, the OpenSTA report parser and the path check without
our own Liberty.

| File | Origin |
|---|---|
| `made_up.lib` | written by hand with made-up table values (its first line says so) and the cell names of three kit cells |
| `sync2_mapped.v` | `tests/cases/sync2.v` mapped on `made_up.lib` by `tcl/map_sync.ys` (Yosys 0.69) through `make paths LIB=tests/cases/paths/made_up.lib CORNER=tt` |
| `sync2.rpt` | the OpenSTA 3.1.0 report that `tcl/time_sync.tcl` wrote for `sync2_mapped.v` in the same run |

Running that make command again rewrites both files under `build/paths/tt/sync2/`, and the copies
here are refreshed from there when the scripts change.
