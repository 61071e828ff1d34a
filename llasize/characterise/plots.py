"""Characterisation plots."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from llasize.characterise.fit import inverse_root_area  # noqa: E402


def pelgrom_panel(axes, rows, sigma_column, line_column, coefficient, label, unit):
    """Points of every geometry and the fit line through the origin."""
    on = [row for row in rows if row[line_column]]
    off = [row for row in rows if not row[line_column]]
    for group, marker, name in ((on, "o", "on the line"), (off, "x", "off the line")):
        if group:
            axes.plot([inverse_root_area(row["w_um"], row["l_um"]) for row in group], [row[sigma_column] for row in group],
                      marker, label=name)
    top = max(inverse_root_area(row["w_um"], row["l_um"]) for row in rows) * 1.05
    name = f"fit {coefficient:.3g} {unit}" if on else f"fit over every geometry, {coefficient:.3g} {unit} (no line)"
    axes.plot([0, top], [0, coefficient * top], "-", label=name)
    axes.set_xlabel("1/sqrt(WL) (1/um)")
    axes.set_ylabel(label)
    axes.set_xlim(0, top)
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)


def draw_device(path, transistor, corner, gmid_rows, pelgrom_rows, coefficients):
    """gm/ID against ID/W per L at the typical corner and VSB 0, and both Pelgrom fits."""
    figure, panels = plt.subplots(1, 3, figsize=(13, 4))
    lengths = sorted({row["l_um"] for row in gmid_rows})
    for length in lengths:
        rows = [row for row in gmid_rows if row["corner"] == corner and row["l_um"] == length and row["vsb_v"] == 0]
        panels[0].semilogx([row["id_w_ua_um"] for row in rows], [row["gm_id_per_v"] for row in rows], label=f"L {length:g} um")
    panels[0].set_xlabel("ID/W (uA/um)")
    panels[0].set_ylabel("gm/ID (1/V)")
    panels[0].set_title(f"{transistor.short} at {corner}, VSB 0")
    panels[0].grid(True, which="both", alpha=0.3)
    panels[0].legend(fontsize=8)
    pelgrom_panel(panels[1], pelgrom_rows, "sigma_dvt_mv", "on_vt_line", coefficients["avt_mv_um"], "sigma(dVT) (mV)", "mV um")
    panels[1].set_title("VT mismatch of a pair")
    pelgrom_panel(panels[2], pelgrom_rows, "sigma_dbeta_pct", "on_beta_line", coefficients["abeta_pct_um"],
                  "sigma(dbeta/beta) (%)", "% um")
    panels[2].set_title("beta mismatch of a pair")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def draw_resistor(path, resistor, rows, coefficients):
    figure, axes = plt.subplots(figsize=(5, 4))
    pelgrom_panel(axes, rows, "sigma_dr_pct", "on_line", coefficients["ar_pct_um"], "sigma(dR/R) (%)", "% um")
    axes.set_title(f"{resistor.short} mismatch of a pair")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path

