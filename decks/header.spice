{#- the project's own corner header, in the lines of signoff's own, so that a deck keys the same under both -#}
.lib {{ kit.model_library }} {{ corner.process }}
.option seed=1
.temp {{ '%g' % corner.temp }}
.param vdd={{ '%g' % corner.vdd }}
