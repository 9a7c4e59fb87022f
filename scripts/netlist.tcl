# Netlist text edits for benches built from the project's SPICE

namespace eval netlist {}

# Split a line into its fields
proc netlist::fields {line} {
    regexp -all -inline {\S+} $line
}

# Rename the node at one pin of one instance line; returns the text and the old node
proc netlist::rename_pin {text instance pin suffix} {
    set found 0
    set result {}
    foreach line [split $text \n] {
        set fields [fields $line]
        if {[string equal -nocase [lindex $fields 0] $instance]} {
            if {$pin < 1 || $pin >= [llength $fields] - 1} {
                error "$instance has no pin $pin"
            }
            set node [lindex $fields $pin]
            lset fields $pin "$node$suffix"
            set line [join $fields]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "instance $instance found $found times"
    }
    return [list [join $result \n] $node]
}

# Append ports to a .subckt line
proc netlist::add_ports {text subckt ports} {
    if {![regsub -line "^(\\.subckt $subckt .*)\$" $text "\\1 [join $ports]" text]} {
        error "no .subckt $subckt line"
    }
    return $text
}

# Append nodes to an instance line, ahead of its cell name
proc netlist::add_nodes {text instance nodes} {
    set found 0
    set result {}
    foreach line [split $text \n] {
        set fields [fields $line]
        if {[string equal -nocase [lindex $fields 0] $instance]} {
            set line [join [concat [lrange $fields 0 end-1] $nodes [lindex $fields end]]]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "instance $instance found $found times"
    }
    return [join $result \n]
}

# Read a whole text file
proc netlist::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Stop unless the sign-off tool has set what a command bench needs
proc netlist::require_signoff_env {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "error: $name is not set"
            exit 2
        }
    }
}

# Pin number of an instance's pin that is the named port of its cell, from the cell's .subckt line
proc netlist::port_pin {text instance cells port} {
    foreach line [split $text \n] {
        set fields [fields $line]
        if {![string equal -nocase [lindex $fields 0] $instance]} continue
        set cell [lindex $fields end]
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $cells -> ports]} {
            error "no .subckt $cell for $instance"
        }
        set position [lsearch -exact [fields $ports] $port]
        if {$position < 0} {
            error "$cell has no port $port"
        }
        if {$position + 1 >= [llength $fields] - 1} {
            error "$instance has fewer pins than $cell has ports"
        }
        return [expr {$position + 1}]
    }
    error "instance $instance not found"
}
