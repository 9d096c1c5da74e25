# the environment's PDK may name another kit
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project leaves
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# real .subckt with ports in .sym pin order
set top_is_subckt 1
# X prefix from the kit symbols where an instance keeps it
set spiceprefix 1
