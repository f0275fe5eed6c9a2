# A planted fault's patch no longer applied (CI of the stop before issue 16 closed)

**Seen.** The project's CI on 927006d failed in signoff/wurx.toml's faults
item: "if_load_halved: patch exited with 1: 1 out of 1 hunk FAILED"
(`issues ci`, 53 min 13 s, every row met, 4 of 5 faults caught).

**Cause.** tests/faults/if_load_halved.patch carried the lines of wurx_if
as they were before review F1 and F2: the last ifamp stage gained `wsw=1`
and envdet a READY port, so the hunk's context no longer matched
cells/wurx.spice. The merges of the three F-branches changed that netlist
after the patch was last checked against it; pytest and the rows do not
apply patches, only signoff's faults item does.

**Fix.** The patch remade against the current netlist with the same change
(lrl=8 for 16 on the limiting stage) and the same header (commit fd1bd91);
caught again in the clean-clone CI run of 2a82215 (faults 5 of 5). Before a
commit that touches a netlist a fault patches, `git apply --check` on every
tests/faults/*.patch.
