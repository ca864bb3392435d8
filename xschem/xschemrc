# HADRIS xschem setup

# Find this folder before the kit's rc changes the script context
set hadris_dir [file dirname [file normalize [info script]]]

# Select the kit by name, since the shell may export PDK for another kit
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Add the project's symbols
append XSCHEM_LIBRARY_PATH :$hadris_dir

# Netlist every top cell as a subcircuit with the pin order of its symbol
set top_is_subckt 1
set spiceprefix 1
