# leaf cells, on top of the PDK's own xschemrc

# The PDK's rc takes its kit from env(PDK), which a shell may have set to another kit.
# It also reads env(PWD), which make may not pass on.
set env(PDK) ihp-sg13g2
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Write the cell as a real .subckt/.ends pair, so that a bench can include the netlist as it is.
set top_is_subckt 1
set spiceprefix 1
