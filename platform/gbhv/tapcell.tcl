# gbhv tap insertion

# Put a tap at both ends of every row and one every 28 um between them,
# staggered by 14 um from row to row
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
