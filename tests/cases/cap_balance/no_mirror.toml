# ----------------------------------------------------------------------------
# no_mirror.toml : a description that declares no partners
# ----------------------------------------------------------------------------

[cell]
name = "amp"
kit  = "ihp-sg13g2"
kind = "analog"
