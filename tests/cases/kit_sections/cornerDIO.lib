* Section names of the kit library, for the model bench tests
.LIB dio_tt
.ENDL dio_tt
