"""Sizing, layout and sign-off of a NOR-type ternary CAM on IHP SG13G2."""
