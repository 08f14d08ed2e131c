# Power of the routed controller at the typical corner, with switching activity from a VCD

set results $::env(LERIX_RESULTS)
set reports $::env(LERIX_POWER_REPORTS)

# Routed design and parasitics
# Only the typical library is read, so the one scene of this session is tt_025C_1v80.
read_db $results/6_final.odb
read_liberty $::env(LERIX_TYP_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Activity
read_vcd -scope $::env(LERIX_VCD_SCOPE) $::env(LERIX_VCD)
report_activity_annotation > $reports/activity_annotation.rpt

report_power -digits 6 > $reports/power_typ.rpt
