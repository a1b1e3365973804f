# Layout fixture: a cell that paints a layer the technology does not have
namespace eval bad_layer {
    proc draw {sizing} {
        box 0 0 1um 1um
        paint nolayer
    }
}
