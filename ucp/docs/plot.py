"""The coupling plot of a datasheet, gate peak against pulse peak."""

from .readers import COMMAND, CORNERS, GENERATOR

# Plot in px and its share of the text width
PLOT_SIZE = (420, 190)
PLOT_SHARE = 0.4


def plot(series, thresholds, target, title, width=PLOT_SIZE[0], height=PLOT_SIZE[1]):
    """Gate peak against pulse peak, a line and a dashed threshold for each corner."""
    left, bottom, right, top = 46, 34, 12, 10
    xmax = max(x for points in series.values() for x, _ in points)
    ymax = max([y for points in series.values() for _, y in points] + list(thresholds.values())) * 1.1

    def point(x, y):
        return (left + x / xmax * (width - left - right), height - bottom - y / ymax * (height - top - bottom))

    x0, y0 = point(0, 0)
    x1, y1 = point(xmax, ymax)
    parts = [f"<!-- written by {GENERATOR} ({COMMAND}); do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             'font-family="sans-serif" font-size="10">',
             f"<title>{title}</title>",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<path d="M{x0:.1f},{y1:.1f} V{y0:.1f} H{x1:.1f}" stroke="black" fill="none"/>']
    for tick in range(int(xmax) + 1):
        x, _ = point(tick, 0)
        parts.append(f'<text x="{x:.1f}" y="{y0 + 13:.1f}" text-anchor="middle">{tick}</text>')
    for step in range(0, int(ymax * 5) + 1):
        _, y = point(0, step / 5)
        parts.append(f'<text x="{x0 - 5:.1f}" y="{y + 3:.1f}" text-anchor="end">{step / 5:.1f}</text>')
    parts.append(f'<text x="{(x0 + x1) / 2:.1f}" y="{height - 4}" text-anchor="middle">pulse peak on the pad (V)</text>')
    parts.append(f'<text x="11" y="{(y0 + y1) / 2:.1f}" transform="rotate(-90 11 {(y0 + y1) / 2:.1f})" '
                 'text-anchor="middle">clamp gate peak (V)</text>')
    for row, (corner, colour) in enumerate(zip(CORNERS, ("#1f5fa8", "#c0392b"))):
        line = [point(x, y) for x, y in series[corner]]
        parts.append('<polyline class="{}" fill="none" stroke="{}" points="{}"/>'.format(
            corner, colour, " ".join(f"{x:.1f},{y:.1f}" for x, y in line)))
        _, level = point(0, thresholds[corner])
        parts.append(f'<path d="M{x0:.1f},{level:.1f} H{x1:.1f}" fill="none" stroke="{colour}" '
                     'stroke-dasharray="4 3"/>')

        # Label each corner in a key at the top left, its threshold beside it
        key = top + 8 + 13 * row
        parts.append(f'<path d="M{x0 + 8:.1f},{key:.1f} h18" fill="none" stroke="{colour}"/>')
        parts.append(f'<text x="{x0 + 30:.1f}" y="{key + 3:.1f}">{corner}, threshold {thresholds[corner]:.3f} V '
                     '(dashed)</text>')
    parts.append("</svg>")
    target.write_text("\n".join(parts) + "\n")
    return target
