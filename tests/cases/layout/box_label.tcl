# Layout fixture: one metal box, as wide as the sizing's finger, with a label
namespace eval box_label {
    proc draw {sizing} {
        set width [dict get $sizing finger]
        box 0 0 ${width}um 1um
        paint [kit::metal]
        label out c [kit::metal]
    }
}
