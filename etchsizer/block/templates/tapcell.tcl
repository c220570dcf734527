# etchsizer tap cells: sky130hs's tapcell call with our tap cell; the distance keeps every logic site
# within the template's tap pitch (data/rules.yaml: template.tap_pitch_sites).
tapcell \
  -distance @TAP_DISTANCE@ \
  -tapcell_master "$::env(TAP_CELL_NAME)"
