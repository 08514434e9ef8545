* a model library with three sections
.lib tt
.include corners/tt.spice
.endl tt

.lib ff
.include corners/ff.spice
.endl ff

.lib broken
.include corners/gone.spice
.endl broken
