# Known issues

This page lists breaks of the kit's rules or of the project's own limits that `signoff run` does not show. Each one stands here under its name (NAME:CHECK:CELL/RULE), with its figure, until it is mended. What signoff does show stands in `signoff/pending`. No miss stands here at present.

## Rules that signoff's DRC does not measure

| Name | Reason | Check that stands in |
|---|---|---|
| bgr:drc:*/M1.e, M1.f, M2.e to M5.e, M2.f to M5.f | tool: the kit's KLayout deck, which `signoff run` runs, measures each of these rules as the separation between all metal of the layer and the part of it that is wider than the threshold. KLayout's separation check skips two shapes that both lie in that wider part. So the deck reports a narrow line beside a wide one, but not two lines that are both above the threshold: built with the planted fault tests/faults/mirror_wide_tracks.patch (Metal2 tracks 0.40 um wide, 0.22 um apart), bgr_mirror passes signoff's DRC, while `layout/wide_space.py` finds 27 M2.e violations (run "wide separation trial 2026-12-25", doc/probes/wide_separation.sh). The kit's maintainers have an open issue on it: "[KLayout][DRC] `Mn.{e,f}`: doesn't account for spacing between metals that reach width threshold" (IHP-Open-PDK). | `layout/wide_space.py` measures each rule as the kit's rule table states it, with the values from the kit's rule file. `make test` runs it on every cell and fails on a violation. tests/layout/wide_space_test.py holds its tests, one of which builds bgr_mirror with the planted fault tests/faults/mirror_wide_tracks.patch and must find 27 M2.e violations. In run "ci 2026-12-25 issue 24" all six cells are clean. |
