* Section names of the kit library, for the model bench tests
.LIB mos_tt
.ENDL mos_tt

.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
