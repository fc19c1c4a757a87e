set project_xschem [file dirname [file normalize [info script]]]

# the kit's rc ends in a menu call that fails without a GUI, after its paths are set
catch {source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc}

append XSCHEM_LIBRARY_PATH :$project_xschem
