# Text and figure readers shared by the doc scripts

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures as name = number lines, the last of each name
# A measure's own line carries its window after the value (at=, from=), and counts too.
proc figures_of {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|with)=.*)?\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}
