# Layout fixture: two copies of box_label, side by side
namespace eval assembly {
    variable uses box_label

    proc draw {sizing} {
        box 0 0 0 0
        getcell box_label
        box 10um 0 10um 0
        getcell box_label
    }
}
