import numpy as np

from .grover import filament_mutual, parallel_mutual, self_gmd, strip_gmd


def _pair_geometry(segments):
    index = np.arange(segments.count)
    along_start = segments.start[index, segments.axis]
    along_end = segments.end[index, segments.axis]
    across = segments.start[index, 1 - segments.axis]
    parallel = segments.axis[:, None] == segments.axis[None, :]
    offset = np.abs(across[:, None] - across[None, :])
    return along_start, along_end, parallel, offset


def mutual_matrices(segments, width, thickness, height):
    """Signed topside and image inductance matrices (H).

    The topside matrix carries each segment's self-inductance on its diagonal and the
    mutual of every parallel pair, with geometric mean distances, elsewhere. The image
    matrix holds the mutual of each segment with every segment of the image spiral at
    twice the height, counted with the sign of the topside currents.
    """
    start, end, parallel, offset = _pair_geometry(segments)
    n = segments.count
    a1, a2 = start[:, None], end[:, None]
    b1, b2 = start[None, :], end[None, :]

    topside = np.zeros((n, n))
    off_diagonal = parallel & ~np.eye(n, dtype=bool)
    gmd = strip_gmd(width, np.where(off_diagonal, offset, width * 2))
    full = parallel_mutual(a1, a2, b1, b2, gmd)
    topside[off_diagonal] = full[off_diagonal]
    topside[np.diag_indices(n)] = filament_mutual(segments.length, self_gmd(width, thickness))

    image_distance = np.sqrt(offset**2 + (2 * height) ** 2)
    image = np.where(parallel, parallel_mutual(a1, a2, b1, b2, image_distance), 0.0)
    return topside, image


def inductance(topside, image, path_distance, beta):
    """Series inductance with each mutual weighted by the cosine of its phase lag (H)."""
    weight = np.cos(np.multiply.outer(beta, path_distance))
    return np.einsum("fij,ij->f", weight, topside - image)
