"""Small PNG views of block layouts (klayout.lay.LayoutView, kit layer colours)."""
from pathlib import Path

from ..pdk import klayout_tech


def render_png(gds: Path, png: Path, width_px: int = 900, height_px: int = 600) -> Path:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    lyp = klayout_tech() / "sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)
    return png
