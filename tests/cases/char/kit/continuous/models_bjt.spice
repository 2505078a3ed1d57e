* left out of every written model file
.model case_npn npn
