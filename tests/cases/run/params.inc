* run fixture include: a source that shows the include was found
vinclude d 0 0.25
