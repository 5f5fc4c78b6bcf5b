# Reads every SPEF of a design after its Liberty and Verilog, and reports what stays unannotated.
# The caller sets liberty, verilog, top and spefs.
read_liberty $liberty
read_verilog $verilog
link_design $top
foreach spef $spefs {
  puts "itwire: reading $spef"
  read_spef $spef
  report_parasitic_annotation -report_unannotated
}
puts "itwire: read [llength $spefs] files"
