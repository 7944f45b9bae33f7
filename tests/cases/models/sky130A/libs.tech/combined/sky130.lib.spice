* A model library laid out as the kit's, for the tests of the characteriser's
* reader of library sections. Each section is one case, named after it. The
* section without .endl is the last one, since it runs to the end of the file.

.lib good
.param MC_MM_SWITCH=0
* a comment inside the section
.include continuous/parameters.spice

.include "continuous/models.spice"
.endl good

.lib nested
.include continuous/parameters.spice
.lib ../other.lib.spice tt
.endl nested

.lib missing
.include continuous/parameters.spice
.include continuous/no_such_file.spice
.endl missing

.lib empty
* nothing but a comment
.endl empty

.lib wrong_end
.include continuous/parameters.spice
.endl good

.lib unclosed
.include continuous/parameters.spice
