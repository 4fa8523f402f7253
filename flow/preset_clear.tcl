# Timing through clears

# Time through the clear of req, so that the release of clr_n at e2 gets recovery and removal
# checks in every step. OpenSTA leaves preset and clear arcs out by default.
set ::sta_preset_clear_arcs_enabled 1
