# etchsizer tap cells: sky130hs's tapcell call with our tap cell; the distance keeps every logic site
# within the template's tap pitch (data/rules.yaml: template.tap_pitch_sites).  es_tap also closes every
# row (endcap): the nwell ends at a row's ends, and a compact-kit cell's P diffusion 0.15 um from its side
# would break diff/tap.8 (0.18) there; the tap cell's diffusions keep it.
tapcell \
  -distance @TAP_DISTANCE@ \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
