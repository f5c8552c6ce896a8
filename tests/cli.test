source [file join [file dirname [info script]] common.tcl]

test cli-usage-1 {no command prints the usage and exits 2} -body {
    lassign [alsize] code output
    list $code [string match "*usage: alsize*" $output]
} -result {2 1}

test cli-unknown-1 {an unknown command prints the usage and exits 2} -body {
    lassign [alsize frobnicate] code output
    list $code [string match "*unknown command frobnicate*usage: alsize*" $output]
} -result {2 1}

test cli-unknown-2 {an unknown option prints the usage and exits 2} -body {
    lassign [alsize char -colour red] code output
    list $code [string match "*unknown option -colour*usage: alsize*" $output]
} -result {2 1}

test cli-unknown-3 {an option without its value prints the usage and exits 2} -body {
    lassign [alsize char -corner] code output
    list $code [string match "*usage: alsize*" $output]
} -result {2 1}

test cli-size-1 {alsize size without a spec fails with its usage} -body {
    lassign [alsize size] code output
    list $code [string match "*usage: alsize size SPEC*" $output]
} -result {1 1}

test cli-size-2 {alsize size with an unknown option fails} -body {
    lassign [alsize size spec/pair.tcl -colour red] code output
    list $code [string match "*unknown option or missing value: -colour red*" $output]
} -result {1 1}

test cli-verify-1 {alsize verify with an unknown option prints the usage and exits 2} -body {
    lassign [alsize verify -colour red] code output
    list $code [string match "*unknown option -colour*usage: alsize*" $output]
} -result {2 1}

test cli-fit-1 {alsize fit with an unknown corner fails} -body {
    lassign [alsize fit -corner xx] code output
    list $code [string match "*unknown corner xx*" $output]
} -result {1 1}

test cli-sim-usage {alsize sim without its options fails with its usage} -body {
    lassign [alsize sim] code output
    list $code [string match "*usage: alsize sim*" $output]
} -result {2 1}

foreach {command row} {
    mc alsize:command:mc views alsize:command:views
} {
    test cli-open-$command "alsize $command is not built and names its row" -body {
        lassign [alsize $command] code output
        list $code [string match "*not built yet*$row*" $output]
    } -result {2 1}

    test cli-open-row-$command "the row of alsize $command stands in signoff/pending" -body {
        set handle [open [file join $root signoff pending] r]
        set text [read $handle]
        close $handle
        regexp -line "^$row\\s" $text
    } -result 1
}

cleanupTests
