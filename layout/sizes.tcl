# device sizes read from the schematic, so that a size changed there is drawn too
#   spice_sizes spice/sqn_bias.spice xmpb  ->  dict: w 32.0 l 1.0 nf 8.0 ad ... (every name=value)
# .param lines of the file are evaluated in order; an instance's {expressions} use them

proc spice_eval {value params} {
    set e [string trim $value "{}"]
    set e [regsub -all {\m([A-Za-z_]\w*)\M(?!\s*\()} $e {[dict get $params \1]}]
    if {[catch {expr "double($e)"} v]} {
        error "spice_sizes: cannot evaluate '$value' ($v)"
    }
    return $v
}

proc spice_sizes {file inst} {
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set params {}
    set found ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set assigns [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|[^\s\{\}]+)} $line]
        if {[string match -nocase .param* $line]} {
            foreach {- k v} $assigns { dict set params [string tolower $k] [spice_eval $v $params] }
        } elseif {[string equal -nocase [lindex $line 0] $inst]} {
            if {$found ne ""} { error "spice_sizes: $inst twice in $file" }
            set found $assigns
        }
    }
    if {$found eq ""} { error "spice_sizes: no instance $inst in $file" }
    set sizes {}
    foreach {- k v} $found { dict set sizes [string tolower $k] [spice_eval $v $params] }
    return $sizes
}
