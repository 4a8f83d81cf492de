//! Integer geometry in nanometres on the SG13G2 manufacturing grid.

/// Manufacturing grid: 5 nm. Every coordinate must be a multiple of it (kit grid 0.005 µm).
pub const GRID: i64 = 5;

/// A point in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    /// X coordinate in nm.
    pub x: i64,
    /// Y coordinate in nm.
    pub y: i64,
}

impl Point {
    /// Point at (`x`, `y`) in nm.
    pub const fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// Axis-aligned rectangle in nm, normalised so that (x0, y0) is the lower-left corner.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    /// Left edge in nm.
    pub x0: i64,
    /// Bottom edge in nm.
    pub y0: i64,
    /// Right edge in nm.
    pub x1: i64,
    /// Top edge in nm.
    pub y1: i64,
}

impl Rect {
    /// Rectangle between two opposite corners in nm, given in any order.
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// Extent in x, in nm.
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    /// Extent in y, in nm.
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    /// Area in nm².
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// Centre in nm, each coordinate halved with [`half`] (half away from zero).
    pub fn centre(&self) -> Point {
        Point::new(half(self.x0 + self.x1), half(self.y0 + self.y1))
    }

    /// The rectangle moved by `by` (nm).
    pub fn translate(&self, by: Point) -> Rect {
        Rect::new(self.x0 + by.x, self.y0 + by.y, self.x1 + by.x, self.y1 + by.y)
    }

    /// Smallest rectangle that covers both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// A square of side `side` centred on `centre`, for a via and its pads.
    pub fn square(centre: Point, side: i64) -> Self {
        Rect::new(centre.x - side / 2, centre.y - side / 2, centre.x + side / 2, centre.y + side / 2)
    }

    /// Grows the rectangle by `by` nm on every side; a negative `by` shrinks it.
    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    /// True when all four edges lie on the 5 nm [`GRID`].
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|&v| on_grid(v))
    }

    /// The four corners counter-clockwise from the lower-left, in nm.
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
}

/// True when `value` in nm is a multiple of the 5 nm [`GRID`].
pub fn on_grid(value: i64) -> bool {
    value.rem_euclid(GRID) == 0
}

/// Halves a coordinate in nm, rounding half away from zero as KLayout does for text positions.
pub fn half(value: i64) -> i64 {
    if value >= 0 {
        (value + 1) / 2
    } else {
        (value - 1) / 2
    }
}

/// Snaps `numerator` / `denominator` nm down to the 5 nm grid the way the kit's GridFix does.
///
/// GridFix adds 0.001 of a grid step before flooring, to absorb floating-point error in
/// micrometre arithmetic. We keep the same bias on exact rationals so that a value a hair
/// under a grid line lands where the PCell puts it. Panics if `denominator` is not positive.
pub fn grid_floor(numerator: i64, denominator: i64) -> i64 {
    assert!(denominator > 0, "grid_floor needs a positive denominator");
    let scaled = 1000 * numerator + denominator * GRID;
    scaled.div_euclid(1000 * GRID * denominator) * GRID
}

/// Floors `numerator` / `denominator` to a count of contacts or vias with the kit's 0.001 bias, as
/// the PCells' `fix(... + epsilon)`. Panics if `denominator` is not positive.
pub fn count_floor(numerator: i64, denominator: i64) -> i64 {
    assert!(denominator > 0, "count_floor needs a positive denominator");
    (1000 * numerator + denominator).div_euclid(1000 * denominator)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_is_normalised() {
        let rect = Rect::new(10, 20, -5, 0);
        assert_eq!(rect, Rect { x0: -5, y0: 0, x1: 10, y1: 20 });
        assert_eq!(rect.area(), 300);
    }

    #[test]
    fn half_rounds_away_from_zero() {
        assert_eq!(half(5), 3);
        assert_eq!(half(-5), -3);
        assert_eq!(half(4), 2);
    }

    #[test]
    fn grid_floor_matches_gridfix() {
        assert_eq!(grid_floor(140, 2), 70);
        assert_eq!(grid_floor(149, 1), 145);
        assert_eq!(grid_floor(-1, 1), -5);
        assert_eq!(grid_floor(2620, 13), 200);
    }

    #[test]
    fn count_floor_has_the_kit_bias() {
        assert_eq!(count_floor(1040, 340), 3);
        assert_eq!(count_floor(1019, 340), 2);
        assert_eq!(count_floor(1020, 340), 3);
    }

    #[test]
    fn grid_check() {
        assert!(on_grid(-15));
        assert!(!on_grid(1002));
        assert!(Rect::new(0, 0, 5, 10).on_grid());
        assert!(!Rect::new(0, 0, 5, 11).on_grid());
    }
}
