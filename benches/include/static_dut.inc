* the static top level on the blocks' schematics, which signoff replaces in a deck by its own views
.include cells.inc
.include static_top.inc
