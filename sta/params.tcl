# Irva: read the parameters irva.sta wrote for this run.
# The file named by $IRVA_STA_PARAMS holds one `key value` per line (the value is the
# rest of the line, so paths may hold spaces); a key may repeat.

proc irva_read_params {} {
  global env
  if {![info exists env(IRVA_STA_PARAMS)]} {
    error "IRVA_STA_PARAMS is not set"
  }
  set params [dict create]
  set f [open $env(IRVA_STA_PARAMS) r]
  while {[gets $f line] >= 0} {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
      continue
    }
    set space [string first " " $line]
    if {$space < 0} {
      set key $line
      set value ""
    } else {
      set key [string range $line 0 [expr {$space - 1}]]
      set value [string trim [string range $line [expr {$space + 1}] end]]
    }
    dict lappend params $key $value
  }
  close $f
  return $params
}

# All values of `key` (a list, maybe empty).
proc irva_all {params key} {
  if {[dict exists $params $key]} {
    return [dict get $params $key]
  }
  return {}
}

# The one value of `key`; an error if it is missing.
proc irva_one {params key} {
  set values [irva_all $params $key]
  if {[llength $values] != 1} {
    error "parameter $key: expected one value, got [llength $values]"
  }
  return [lindex $values 0]
}

# Report in ns and pF, whatever the first library's units are.
proc irva_units {} {
  set_cmd_units -time ns -capacitance pF
}

# Read the liberty files, then the netlist (linked as `top`) when one is given.
proc irva_read_design {params} {
  foreach lib [irva_all $params liberty] {
    read_liberty $lib
  }
  irva_units
  foreach v [irva_all $params verilog] {
    read_verilog $v
  }
  if {[llength [irva_all $params verilog]] > 0} {
    link_design [irva_one $params top]
  }
}

# Read the SPEF files, then the SDF files, given as parameters.
proc irva_read_annotations {params} {
  foreach spef [irva_all $params spef] {
    read_spef $spef
  }
  foreach sdf [irva_all $params sdf] {
    read_sdf $sdf
  }
}

# Hold each tied port at its value (`tie <port> <0|1>`): OpenSTA then times and weighs
# the arcs that state sensitises.
proc irva_apply_ties {params} {
  foreach tie [irva_all $params tie] {
    lassign $tie port value
    set_case_analysis $value [get_ports $port]
  }
}
