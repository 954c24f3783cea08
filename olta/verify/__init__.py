"""Layout verification: the kit's DRC and LVS, our ring/centroid/dummy check, extraction."""

# The layout checks the flow runs, name -> "module:function". brief.yaml's layout_check items
# are built when their name is here and the function exists (olta.brief.built).
LAYOUT_CHECKS = {"drc": "olta.verify.drc:run", "lvs": "olta.verify.lvs:run",
                 "ring": "olta.verify.ringcheck:check", "pex": "olta.verify.pex:run"}
