# after the final report: the worst setup and hold path at each corner, derates applied
foreach corner $::env(CORNERS) {
  foreach {side delay} {setup max hold min} {
    set file $::env(REPORTS_DIR)/6_${side}_${corner}.rpt
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format end -digits 4 > $file
    puts "corner $corner $side:"
    puts [string trim [read [set f [open $file]]][close $f]]
  }
}
