* Library with an empty tt section, for runs that must fail before a model is needed
.lib tt
.endl tt
