# CI

## A failing configuration hid the next one

The `signoff` target of the Makefile stopped at the first configuration whose verdict was neither PASS nor OPEN. When `signoff/sawdex.toml` failed on an unlisted row, `signoff/txcore.toml` never ran, so that CI run said nothing about txcore's DRC, LVS or extraction. The target now runs every configuration, prints each verdict that fails, and exits non-zero at the end.
