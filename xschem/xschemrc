# Saulen xschem setup, on top of the SG13G2 kit

# The kit's rc reads env(PWD), which a shell started with an empty
# environment does not export, so we set it before sourcing.
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project symbols
set saulen_xschem [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$saulen_xschem
set netlist_dir [file dirname $saulen_xschem]/build/netlists

# netlist format
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
