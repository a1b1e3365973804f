# Layout fixture: a cell whose drawing fails
namespace eval broken {
    proc draw {sizing} {
        error "broken fixture: no metal to draw with"
    }
}
