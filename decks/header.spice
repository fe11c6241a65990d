{#- the project's own corner header; signoff supplies its own in a bench -#}
.lib {{ kit.model_library }} {{ corner.process }}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}
