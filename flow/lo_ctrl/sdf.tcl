# DESIGN
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(LO_CTRL_ODB)
set ::clock_tree_built 1
read_sdc $::env(LO_CTRL_SDC)
read_spef $::env(LO_CTRL_SPEF)

# DELAYS
# Icarus reads the typical value alone, so the file carries all three.
write_sdf -divider . -include_typ -no_timestamp $::env(LO_CTRL_SDF)
