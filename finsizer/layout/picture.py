# ---------------------------------------------------------------------------
# picture.py   A PNG of a built layout for the datasheets
# ---------------------------------------------------------------------------

from pathlib import Path

from finsizer.errors import FinsizerError


def layout_picture(gds, png, width=1400, height=1100):
    """Every level of the layout, zoomed to fit, with KLayout's default colours."""
    import klayout.db as db
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise FinsizerError(f"{gds}: no layout to draw (run finsizer layout first)")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
