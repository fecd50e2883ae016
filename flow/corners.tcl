# Routed decoder timing at one corner

foreach name {STA_CORNER STA_LIBERTY STA_RESULTS STA_SDC STA_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corners.tcl: $name is not set"
        exit 1
    }
}
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set out $::env(STA_OUT)

# Load the routed block
read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)

# Annotate the extracted wiring
# The SPEF is read after the SDC because a load set later is timed wrongly until it is read again.
read_spef $results/6_final.spef
report_parasitic_annotation

# Report setup and hold
report_checks -path_delay max -format full -fields {slew cap} -digits 4 > $out/setup_$corner.rpt
report_checks -path_delay min -format full -fields {slew cap} -digits 4 > $out/hold_$corner.rpt

# Check the constraints and limits
check_setup -verbose > $out/check_setup_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/limits_$corner.rpt

# Check antennas once
if {$corner eq "slow"} {
    check_antennas
}
