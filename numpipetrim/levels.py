"""Signal levels of the converter."""

VDD = 1.2
VREFP = 0.8
VREFN = 0.4
VREF = VREFP - VREFN
VCM = 0.6
VCMI = 0.3
IBIAS = 10e-6
FULL_SCALE = 2 * VREF
LSB = FULL_SCALE / 256
PERIOD = 100e-9
BITS = 8

# Trim bank: 1.15 um MIM squares against Cf of 8 units of 9 um plus 8 small units.
# Unit capacitance is 1.5 fF/um2 times area plus 0.04 fF/um of edge.
SMALL_UNIT_F = (1.15 * 1.15 * 1.5 + 4 * 1.15 * 0.04) * 1e-15
LARGE_UNIT_F = (9.0 * 9.0 * 1.5 + 4 * 9.0 * 0.04) * 1e-15
CF_TOTAL_F = 8 * LARGE_UNIT_F + 8 * SMALL_UNIT_F
TRIM_STEP = SMALL_UNIT_F / CF_TOTAL_F

# Step a code of the drawn bank, with which the trim procedure picks its code: code 15
# less code 0 over 15, from `signoff sim signoff/numpipetrim.toml trim_steps --corner tt`
# on the extraction of commit 73a0950. It is 13 % above the drawn unit over Cf, because
# each plate's wiring also couples to its own summing node.
TRIM_CODE_STEP = 0.002443
TRIM_NOMINAL = 8
TRIM_MAX = 15


def supply_sources(vdd_expression="{vdd}"):
    """Supplies from a ramp, references and bias through their source resistances."""
    return f"""vdda vdda 0 pwl(0 0 20n {vdd_expression})
vddd vddd 0 pwl(0 0 20n {vdd_expression})
vrefp vrefp_src 0 {VREFP}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {VREFN}
rrefn vrefn_src vrefn 10
vcm vcm_src 0 {VCM}
rcm vcm_src vcm 10
vcmi vcmi_src 0 {VCMI}
rcmi vcmi_src vcmi 10
ibias vdda ibias {IBIAS}
rbias vdda ibias 1meg"""
