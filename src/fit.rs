//! Least-squares fits of the Pelgrom mismatch forms and of the 1/f coefficient.

use std::fmt;

/// The pair differences of one geometry, in the unit of the constant's numerator
/// (mV for ΔVT, % for ΔID/ID, ΔR/R and ΔC/C).
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    /// W·L of the devices in µm².
    pub area_um2: f64,
    /// One difference per pair; the fit needs at least two.
    pub samples: Vec<f64>,
}

/// σ = A/√(WL) fitted over several areas.
#[derive(Clone, Debug, PartialEq)]
pub struct PelgromFit {
    /// A in the sample unit times µm: mV·µm for AVT, %·µm for AID, AR and AC.
    pub constant: f64,
    /// Areas in µm², ascending.
    pub areas_um2: Vec<f64>,
    /// Spread σ of each area (n - 1), in the sample unit, in the order of `areas_um2`.
    pub sigmas: Vec<f64>,
    /// Samples of each area, that is pairs per deck, in the order of `areas_um2`.
    pub counts: Vec<usize>,
    /// Largest |σ / (A/√(WL)) - 1| over the areas.
    pub worst_residual: f64,
}

/// The gate-referred density of one device over frequency, in V²/Hz.
#[derive(Clone, Debug, PartialEq)]
pub struct Spectrum {
    /// W·L of the device in µm².
    pub area_um2: f64,
    /// (frequency in Hz, density in V²/Hz), frequencies strictly ascending; must hold the
    /// floor frequency and at least two points of the band.
    pub points: Vec<(f64, f64)>,
}

/// Where the 1/f part is read, and where its white floor is.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Band {
    /// Lowest frequency of the fit in Hz, above 0.
    pub low_hz: f64,
    /// Highest frequency of the fit in Hz.
    pub high_hz: f64,
    /// Frequency in Hz whose density is taken as the white floor, above `high_hz`.
    pub floor_hz: f64,
}

/// S_vg(f) = K/(WL·f^α) fitted to the densities less their white floor.
#[derive(Clone, Debug, PartialEq)]
pub struct FlickerFit {
    /// K in V²·µm²/Hz: the density of 1 µm² at 1 Hz.
    pub k: f64,
    /// Exponent α of f; 1 for a pure 1/f density.
    pub alpha: f64,
    /// Areas in µm², ascending.
    pub areas_um2: Vec<f64>,
    /// White floor of each area in V²/Hz, in the order of `areas_um2`.
    pub floors: Vec<f64>,
    /// Points in the fit over all areas: band points per area times areas.
    pub points: usize,
    /// Largest |S_model / S - 1| over the points in the band.
    pub worst_residual: f64,
}

/// Why [`pelgrom`] or [`flicker`] refused its data. Areas are in µm².
#[derive(Clone, Debug, PartialEq)]
pub enum FitError {
    /// Fewer areas than the fit needs: three for [`pelgrom`], two for [`flicker`].
    TooFewAreas {
        /// Areas given.
        found: usize,
        /// Areas the fit needs.
        needed: usize,
    },
    /// An area that is not finite and above 0.
    BadArea {
        /// The area.
        area_um2: f64,
    },
    /// The same area given twice.
    DuplicateArea {
        /// The area.
        area_um2: f64,
    },
    /// [`pelgrom`]: a group of fewer than two samples.
    TooFewSamples {
        /// Area of the group.
        area_um2: f64,
        /// Samples it holds.
        found: usize,
    },
    /// [`pelgrom`]: a sample that is NaN or infinite.
    NonFinite {
        /// Area of the group.
        area_um2: f64,
        /// Index of the sample, from 0.
        index: usize,
    },
    /// [`pelgrom`]: all samples of a group are equal, as when a deck loaded the models
    /// without mismatch.
    ZeroSpread {
        /// Area of the group.
        area_um2: f64,
    },
    /// The spread ([`pelgrom`]), or the density less its floor at the lowest band
    /// frequency ([`flicker`]), of an area is not below that of the next smaller area.
    NotFallingWithArea {
        /// The smaller area.
        smaller_um2: f64,
        /// The next larger area.
        larger_um2: f64,
        /// Value at the smaller area: σ in the sample unit, or V²/Hz.
        smaller_value: f64,
        /// Value at the larger area, in the same unit.
        larger_value: f64,
    },
    /// [`flicker`]: a frequency that is not finite, or not above the one before (the
    /// first must be above 0).
    BadFrequency {
        /// Area of the spectrum.
        area_um2: f64,
        /// Index of the point, from 0.
        index: usize,
    },
    /// [`flicker`]: a density, in or out of the band, that is not finite and above 0.
    NonPositiveDensity {
        /// Area of the spectrum.
        area_um2: f64,
        /// Frequency of the point in Hz.
        frequency_hz: f64,
    },
    /// [`flicker`]: no point within 1 ppm of the floor frequency.
    NoFloorPoint {
        /// Area of the spectrum.
        area_um2: f64,
        /// The floor frequency in Hz.
        floor_hz: f64,
    },
    /// [`flicker`]: fewer than two points in the band.
    TooFewBandPoints {
        /// Area of the spectrum.
        area_um2: f64,
        /// Points in the band.
        found: usize,
    },
    /// [`flicker`]: a density in the band that is not above the white floor.
    FloorNotBelow {
        /// Area of the spectrum.
        area_um2: f64,
        /// Frequency of the point in Hz.
        frequency_hz: f64,
    },
    /// [`flicker`]: band frequencies that differ from those of the smallest area.
    DifferentFrequencies {
        /// Area of the spectrum.
        area_um2: f64,
    },
    /// [`flicker`]: the density less its floor does not fall from one band point to the next.
    NotFallingWithFrequency {
        /// Area of the spectrum.
        area_um2: f64,
        /// The lower frequency in Hz.
        lower_hz: f64,
        /// The next higher frequency in Hz.
        higher_hz: f64,
    },
    /// [`flicker`]: the band is not 0 < low < high < floor with a finite floor.
    BadBand,
}

impl fmt::Display for FitError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            FitError::TooFewAreas { found, needed } => {
                write!(f, "{} areas given, the fit needs at least {}", found, needed)
            }
            FitError::BadArea { area_um2 } => write!(f, "area {} um2 is not a positive number", area_um2),
            FitError::DuplicateArea { area_um2 } => write!(f, "area {} um2 is given twice", area_um2),
            FitError::TooFewSamples { area_um2, found } => {
                write!(f, "area {} um2 has {} samples, a spread needs at least 2", area_um2, found)
            }
            FitError::NonFinite { area_um2, index } => {
                write!(f, "sample {} of area {} um2 is not a finite number", index + 1, area_um2)
            }
            FitError::ZeroSpread { area_um2 } => {
                write!(f, "the samples of area {} um2 have no spread, so the deck drew no mismatch", area_um2)
            }
            FitError::NotFallingWithArea { smaller_um2, larger_um2, smaller_value, larger_value } => write!(
                f,
                "the value does not fall with area: {:.4e} at {} um2, {:.4e} at {} um2",
                smaller_value, smaller_um2, larger_value, larger_um2
            ),
            FitError::BadFrequency { area_um2, index } => write!(
                f,
                "frequency {} of area {} um2 is not positive, finite and above the one before",
                index + 1,
                area_um2
            ),
            FitError::NonPositiveDensity { area_um2, frequency_hz } => {
                write!(f, "the density of area {} um2 at {} Hz is not a positive finite number", area_um2, frequency_hz)
            }
            FitError::NoFloorPoint { area_um2, floor_hz } => {
                write!(f, "area {} um2 has no point at the floor frequency {} Hz", area_um2, floor_hz)
            }
            FitError::TooFewBandPoints { area_um2, found } => {
                write!(f, "area {} um2 has {} points in the band, the fit needs at least 2", area_um2, found)
            }
            FitError::FloorNotBelow { area_um2, frequency_hz } => {
                write!(f, "the white floor of area {} um2 is not below its density at {} Hz", area_um2, frequency_hz)
            }
            FitError::DifferentFrequencies { area_um2 } => {
                write!(f, "area {} um2 has other frequencies in the band than the smallest area", area_um2)
            }
            FitError::NotFallingWithFrequency { area_um2, lower_hz, higher_hz } => write!(
                f,
                "the 1/f density of area {} um2 does not fall from {} Hz to {} Hz",
                area_um2, lower_hz, higher_hz
            ),
            FitError::BadBand => write!(f, "the band must have 0 < low < high < floor frequency"),
        }
    }
}

impl std::error::Error for FitError {}

/// Sample standard deviation (n - 1), in the unit of the samples.
///
/// Needs at least two samples: fewer give NaN or 0, not an error.
pub fn spread(samples: &[f64]) -> f64 {
    let count = samples.len() as f64;
    let mean = samples.iter().sum::<f64>() / count;
    let square_sum: f64 = samples.iter().map(|value| (value - mean).powi(2)).sum();
    (square_sum / (count - 1.0)).sqrt()
}

fn check_areas(areas: &[f64], needed: usize) -> Result<(), FitError> {
    if areas.len() < needed {
        return Err(FitError::TooFewAreas { found: areas.len(), needed });
    }
    for (index, &area) in areas.iter().enumerate() {
        if !(area.is_finite() && area > 0.0) {
            return Err(FitError::BadArea { area_um2: area });
        }
        if areas[..index].contains(&area) {
            return Err(FitError::DuplicateArea { area_um2: area });
        }
    }
    Ok(())
}

/// Fits σ = A/√(WL) to the spread of each group.
///
/// Each spread is weighted by 1/σ², because the standard error of a spread from n samples
/// is σ/√(2(n-1)), so every area counts with the same relative error.
///
/// Fails for fewer than three areas, an area that is not positive or is given twice, a group
/// of fewer than two samples, a sample that is not finite, a spread of zero, or a spread that
/// does not fall with area.
pub fn pelgrom(groups: &[Group]) -> Result<PelgromFit, FitError> {
    let areas: Vec<f64> = groups.iter().map(|group| group.area_um2).collect();
    check_areas(&areas, 3)?;

    let mut measured = Vec::new();
    for group in groups {
        if group.samples.len() < 2 {
            return Err(FitError::TooFewSamples { area_um2: group.area_um2, found: group.samples.len() });
        }
        if let Some(index) = group.samples.iter().position(|value| !value.is_finite()) {
            return Err(FitError::NonFinite { area_um2: group.area_um2, index });
        }
        let sigma = spread(&group.samples);
        if sigma == 0.0 {
            return Err(FitError::ZeroSpread { area_um2: group.area_um2 });
        }
        measured.push((group.area_um2, sigma, group.samples.len()));
    }
    measured.sort_by(|a, b| a.0.total_cmp(&b.0));

    for pair in measured.windows(2) {
        if pair[1].1 >= pair[0].1 {
            return Err(FitError::NotFallingWithArea {
                smaller_um2: pair[0].0,
                larger_um2: pair[1].0,
                smaller_value: pair[0].1,
                larger_value: pair[1].1,
            });
        }
    }

    let (mut numerator, mut denominator) = (0.0, 0.0);
    for &(area, sigma, _) in &measured {
        let x = 1.0 / area.sqrt();
        numerator += x / sigma;
        denominator += (x / sigma).powi(2);
    }
    let constant = numerator / denominator;
    let worst_residual =
        measured.iter().map(|&(area, sigma, _)| (sigma * area.sqrt() / constant - 1.0).abs()).fold(0.0, f64::max);

    Ok(PelgromFit {
        constant,
        areas_um2: measured.iter().map(|m| m.0).collect(),
        sigmas: measured.iter().map(|m| m.1).collect(),
        counts: measured.iter().map(|m| m.2).collect(),
        worst_residual,
    })
}

/// Fits ln(S·WL) = ln K - α·ln f over the band, after the white floor of each spectrum
/// (its density at the floor frequency) is taken off.
///
/// Fails for a bad band, fewer than two areas or a bad area, a frequency or density that is
/// not positive and finite, a missing floor point, fewer than two band points, band
/// frequencies that differ between areas, or a density less floor that is not positive or
/// does not fall with frequency or with area.
pub fn flicker(spectra: &[Spectrum], band: Band) -> Result<FlickerFit, FitError> {
    if !(band.low_hz > 0.0 && band.low_hz < band.high_hz && band.high_hz < band.floor_hz && band.floor_hz.is_finite()) {
        return Err(FitError::BadBand);
    }
    let areas: Vec<f64> = spectra.iter().map(|spectrum| spectrum.area_um2).collect();
    check_areas(&areas, 2)?;

    let mut ordered: Vec<&Spectrum> = spectra.iter().collect();
    ordered.sort_by(|a, b| a.area_um2.total_cmp(&b.area_um2));

    let mut floors = Vec::new();
    let mut flicker_points: Vec<Vec<(f64, f64)>> = Vec::new();
    for spectrum in &ordered {
        let area = spectrum.area_um2;
        let mut previous = 0.0;
        for (index, &(frequency, density)) in spectrum.points.iter().enumerate() {
            if !(frequency.is_finite() && frequency > previous) {
                return Err(FitError::BadFrequency { area_um2: area, index });
            }
            if !(density.is_finite() && density > 0.0) {
                return Err(FitError::NonPositiveDensity { area_um2: area, frequency_hz: frequency });
            }
            previous = frequency;
        }
        let floor = spectrum
            .points
            .iter()
            .find(|point| ((point.0 - band.floor_hz) / band.floor_hz).abs() < 1e-6)
            .map(|point| point.1)
            .ok_or(FitError::NoFloorPoint { area_um2: area, floor_hz: band.floor_hz })?;

        let in_band: Vec<(f64, f64)> = spectrum
            .points
            .iter()
            .filter(|point| point.0 >= band.low_hz * (1.0 - 1e-9) && point.0 <= band.high_hz * (1.0 + 1e-9))
            .copied()
            .collect();
        if in_band.len() < 2 {
            return Err(FitError::TooFewBandPoints { area_um2: area, found: in_band.len() });
        }
        let mut points = Vec::new();
        for &(frequency, density) in &in_band {
            if density <= floor {
                return Err(FitError::FloorNotBelow { area_um2: area, frequency_hz: frequency });
            }
            points.push((frequency, density - floor));
        }
        for pair in points.windows(2) {
            if pair[1].1 >= pair[0].1 {
                return Err(FitError::NotFallingWithFrequency {
                    area_um2: area,
                    lower_hz: pair[0].0,
                    higher_hz: pair[1].0,
                });
            }
        }
        floors.push(floor);
        flicker_points.push(points);
    }

    let frequencies: Vec<f64> = flicker_points[0].iter().map(|point| point.0).collect();
    for (spectrum, points) in ordered.iter().zip(&flicker_points) {
        let same = points.len() == frequencies.len()
            && points.iter().zip(&frequencies).all(|(point, f)| ((point.0 - f) / f).abs() < 1e-9);
        if !same {
            return Err(FitError::DifferentFrequencies { area_um2: spectrum.area_um2 });
        }
    }

    for index in 1..ordered.len() {
        let (smaller, larger) = (flicker_points[index - 1][0], flicker_points[index][0]);
        if larger.1 >= smaller.1 {
            return Err(FitError::NotFallingWithArea {
                smaller_um2: ordered[index - 1].area_um2,
                larger_um2: ordered[index].area_um2,
                smaller_value: smaller.1,
                larger_value: larger.1,
            });
        }
    }

    let mut samples = Vec::new();
    for (spectrum, points) in ordered.iter().zip(&flicker_points) {
        for &(frequency, density) in points {
            samples.push((frequency.ln(), (density * spectrum.area_um2).ln()));
        }
    }
    let count = samples.len() as f64;
    let mean_x = samples.iter().map(|s| s.0).sum::<f64>() / count;
    let mean_y = samples.iter().map(|s| s.1).sum::<f64>() / count;
    let covariance: f64 = samples.iter().map(|s| (s.0 - mean_x) * (s.1 - mean_y)).sum();
    let variance: f64 = samples.iter().map(|s| (s.0 - mean_x).powi(2)).sum();
    let slope = covariance / variance;
    let alpha = -slope;
    let k = (mean_y - slope * mean_x).exp();

    let mut worst_residual: f64 = 0.0;
    for (spectrum, points) in ordered.iter().zip(&flicker_points) {
        for &(frequency, density) in points {
            let model = k / (spectrum.area_um2 * frequency.powf(alpha));
            worst_residual = worst_residual.max((model / density - 1.0).abs());
        }
    }

    Ok(FlickerFit {
        k,
        alpha,
        areas_um2: ordered.iter().map(|spectrum| spectrum.area_um2).collect(),
        floors,
        points: samples.len(),
        worst_residual,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    // Samples of spread exactly `sigma`: ±sigma·√((n-1)/n) alternating, for an even count.
    fn group(area_um2: f64, sigma: f64) -> Group {
        let count = 200;
        let step = sigma * ((count as f64 - 1.0) / count as f64).sqrt();
        let samples = (0..count).map(|index| if index % 2 == 0 { step } else { -step }).collect();
        Group { area_um2, samples }
    }

    fn pelgrom_groups(constant: f64, areas: &[f64]) -> Vec<Group> {
        areas.iter().map(|&area| group(area, constant / area.sqrt())).collect()
    }

    #[test]
    fn spread_uses_n_minus_one() {
        assert!((spread(&[1.0, 2.0, 3.0, 4.0]) - 1.2909944487358056).abs() < 1e-12);
    }

    #[test]
    fn pelgrom_recovers_the_constant() {
        let fit = pelgrom(&pelgrom_groups(9.9, &[1.0, 4.0, 16.0])).unwrap();
        assert!((fit.constant - 9.9).abs() < 1e-9);
        assert!(fit.worst_residual < 1e-9);
        assert_eq!(fit.counts, vec![200, 200, 200]);
    }

    #[test]
    fn pelgrom_is_the_same_in_both_orders() {
        let mut groups = vec![group(1.0, 10.0), group(4.0, 5.5), group(16.0, 2.4), group(31.36, 1.8)];
        let forward = pelgrom(&groups).unwrap();
        groups.reverse();
        let backward = pelgrom(&groups).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(forward.areas_um2, vec![1.0, 4.0, 16.0, 31.36]);
        assert_eq!(forward.sigmas[0], spread(&group(1.0, 10.0).samples));
    }

    #[test]
    fn pelgrom_weights_by_relative_error() {
        // Unequal spreads: 11 at 1 um2 is 10 % high, 5 at 4 um2 and 2.5 at 16 um2 fit A = 10
        // Weights 1/σ² give A = Σ(x/σ) / Σ(x/σ)², with x = 1/√area.
        let fit = pelgrom(&[group(1.0, 11.0), group(4.0, 5.0), group(16.0, 2.5)]).unwrap();
        let terms = [(1.0f64, 11.0f64), (0.5, 5.0), (0.25, 2.5)];
        let numerator: f64 = terms.iter().map(|(x, s)| x / s).sum();
        let denominator: f64 = terms.iter().map(|(x, s)| (x / s).powi(2)).sum();
        assert!((fit.constant - numerator / denominator).abs() < 1e-9);
        assert!((fit.worst_residual - (11.0 / fit.constant - 1.0)).abs() < 1e-9);
    }

    #[test]
    fn pelgrom_needs_three_areas() {
        let two = pelgrom_groups(9.9, &[1.0, 4.0]);
        assert_eq!(pelgrom(&two), Err(FitError::TooFewAreas { found: 2, needed: 3 }));
        assert!(pelgrom(&pelgrom_groups(9.9, &[1.0, 4.0, 16.0])).is_ok());
    }

    #[test]
    fn pelgrom_refuses_a_non_finite_sample() {
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut groups = pelgrom_groups(9.9, &[1.0, 4.0, 16.0]);
            groups[1].samples[7] = bad;
            assert_eq!(pelgrom(&groups), Err(FitError::NonFinite { area_um2: 4.0, index: 7 }));
        }
    }

    #[test]
    fn pelgrom_refuses_zero_spread() {
        let mut groups = pelgrom_groups(9.9, &[1.0, 4.0, 16.0]);
        groups[2].samples = vec![0.25; 200];
        assert_eq!(pelgrom(&groups), Err(FitError::ZeroSpread { area_um2: 16.0 }));
        // just past it: one sample off by 1e-9 gives a spread, and the fit goes on
        groups[2].samples[0] = 0.25 + 1e-9;
        assert!(pelgrom(&groups).is_ok());
    }

    #[test]
    fn pelgrom_refuses_a_spread_that_does_not_fall() {
        // equal spreads at 4 and 16 um2, given in both orders
        let mut groups = vec![group(1.0, 10.0), group(4.0, 3.0), group(16.0, 3.0)];
        for _ in 0..2 {
            match pelgrom(&groups) {
                Err(FitError::NotFallingWithArea { smaller_um2, larger_um2, .. }) => {
                    assert_eq!((smaller_um2, larger_um2), (4.0, 16.0));
                }
                other => panic!("expected a refusal, got {:?}", other),
            }
            groups.reverse();
        }
        // a spread that rises with area
        assert!(matches!(
            pelgrom(&[group(1.0, 2.0), group(4.0, 3.0), group(16.0, 4.0)]),
            Err(FitError::NotFallingWithArea { smaller_um2, .. }) if smaller_um2 == 1.0
        ));
        // just past it: the larger area a little lower passes
        assert!(pelgrom(&[group(1.0, 10.0), group(4.0, 3.0), group(16.0, 2.999)]).is_ok());
    }

    #[test]
    fn pelgrom_refuses_bad_groups() {
        let mut groups = pelgrom_groups(9.9, &[1.0, 4.0, 16.0]);
        groups[0].samples.truncate(1);
        assert_eq!(pelgrom(&groups), Err(FitError::TooFewSamples { area_um2: 1.0, found: 1 }));
        let duplicate = pelgrom_groups(9.9, &[1.0, 4.0, 4.0]);
        assert_eq!(pelgrom(&duplicate), Err(FitError::DuplicateArea { area_um2: 4.0 }));
        for area in [0.0, -1.0, f64::NAN] {
            let groups = vec![group(area, 20.0), group(4.0, 5.0), group(16.0, 2.5)];
            assert!(matches!(pelgrom(&groups), Err(FitError::BadArea { .. })));
        }
    }

    const BAND: Band = Band { low_hz: 1.0, high_hz: 1000.0, floor_hz: 1e6 };

    fn spectrum(area_um2: f64, k: f64, alpha: f64, floor: f64) -> Spectrum {
        let frequencies: [f64; 7] = [1.0, 10.0, 100.0, 1000.0, 1e4, 1e5, 1e6];
        let points = frequencies.iter().map(|&f| (f, k / (area_um2 * f.powf(alpha)) + floor)).collect();
        Spectrum { area_um2, points }
    }

    #[test]
    fn flicker_recovers_k_and_alpha() {
        // The 1/f part at the floor frequency stays in the floor, so the fit is off by that much.
        let spectra = [spectrum(1.0, 4.4e-10, 1.1, 4e-14), spectrum(16.0, 4.4e-10, 1.1, 4e-14)];
        let fit = flicker(&spectra, BAND).unwrap();
        assert!((fit.k / 4.4e-10 - 1.0).abs() < 1e-3, "k = {}", fit.k);
        assert!((fit.alpha - 1.1).abs() < 1e-3, "alpha = {}", fit.alpha);
        assert_eq!(fit.points, 8);
        assert_eq!(fit.floors.len(), 2);
    }

    #[test]
    fn flicker_is_the_same_in_both_orders() {
        let mut spectra = vec![
            spectrum(1.0, 4.0e-10, 1.0, 4e-14),
            spectrum(4.0, 4.6e-10, 1.05, 2e-14),
            spectrum(16.0, 4.2e-10, 1.0, 1e-14),
        ];
        let forward = flicker(&spectra, BAND).unwrap();
        spectra.reverse();
        let backward = flicker(&spectra, BAND).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(forward.areas_um2, vec![1.0, 4.0, 16.0]);
        let floors: Vec<f64> = spectra.iter().rev().map(|spectrum| spectrum.points.last().unwrap().1).collect();
        assert_eq!(forward.floors, floors);
    }

    #[test]
    fn flicker_needs_two_areas_and_two_band_points() {
        assert_eq!(
            flicker(&[spectrum(1.0, 4.4e-10, 1.0, 4e-14)], BAND),
            Err(FitError::TooFewAreas { found: 1, needed: 2 })
        );
        let mut short = spectrum(1.0, 4.4e-10, 1.0, 4e-14);
        short.points.retain(|point| point.0 >= 1000.0);
        let spectra = [short.clone(), spectrum(16.0, 4.4e-10, 1.0, 4e-14)];
        assert_eq!(flicker(&spectra, BAND), Err(FitError::TooFewBandPoints { area_um2: 1.0, found: 1 }));
        short.points.insert(0, (100.0, 4.4e-12 + 4e-14));
        let mut large = spectrum(16.0, 4.4e-10, 1.0, 4e-14);
        assert_eq!(
            flicker(&[short.clone(), large.clone()], BAND),
            Err(FitError::DifferentFrequencies { area_um2: 16.0 })
        );
        large.points.retain(|point| point.0 >= 100.0);
        assert!(flicker(&[short, large], BAND).is_ok());
    }

    #[test]
    fn flicker_refuses_bad_points() {
        let good = spectrum(16.0, 4.4e-10, 1.0, 4e-14);
        for bad in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            let mut broken = spectrum(1.0, 4.4e-10, 1.0, 4e-14);
            broken.points[2].1 = bad;
            assert_eq!(
                flicker(&[broken, good.clone()], BAND),
                Err(FitError::NonPositiveDensity { area_um2: 1.0, frequency_hz: 100.0 })
            );
        }
        let mut unordered = spectrum(1.0, 4.4e-10, 1.0, 4e-14);
        unordered.points.swap(1, 2);
        assert_eq!(flicker(&[unordered, good.clone()], BAND), Err(FitError::BadFrequency { area_um2: 1.0, index: 2 }));
        let mut no_floor = spectrum(1.0, 4.4e-10, 1.0, 4e-14);
        no_floor.points.pop();
        assert_eq!(
            flicker(&[no_floor, good.clone()], BAND),
            Err(FitError::NoFloorPoint { area_um2: 1.0, floor_hz: 1e6 })
        );
        assert_eq!(
            flicker(std::slice::from_ref(&good), Band { low_hz: 10.0, high_hz: 1.0, floor_hz: 1e6 }),
            Err(FitError::BadBand)
        );
    }

    #[test]
    fn flicker_refuses_a_flat_or_rising_density() {
        // white only: the floor is not below the band
        let flat = Spectrum { area_um2: 1.0, points: vec![(1.0, 4e-14), (10.0, 4e-14), (100.0, 4e-14), (1e6, 4e-14)] };
        assert_eq!(
            flicker(&[flat, spectrum(16.0, 4.4e-10, 1.0, 4e-14)], BAND),
            Err(FitError::FloorNotBelow { area_um2: 1.0, frequency_hz: 1.0 })
        );
        let rising = spectrum(1.0, 4.4e-10, -0.5, 1e-20);
        assert!(matches!(
            flicker(&[rising, spectrum(16.0, 4.4e-10, 1.0, 4e-14)], BAND),
            Err(FitError::FloorNotBelow { .. }) | Err(FitError::NotFallingWithFrequency { .. })
        ));
    }

    #[test]
    fn flicker_refuses_a_density_that_does_not_fall_with_area() {
        // the larger device has the same density at 1 Hz, in both orders
        let mut spectra = vec![spectrum(1.0, 4.4e-10, 1.0, 4e-14), spectrum(16.0, 16.0 * 4.4e-10, 1.0, 4e-14)];
        for _ in 0..2 {
            assert!(matches!(
                flicker(&spectra, BAND),
                Err(FitError::NotFallingWithArea { smaller_um2, larger_um2, .. }) if smaller_um2 == 1.0 && larger_um2 == 16.0
            ));
            spectra.reverse();
        }
        // just past it: a little lower at the larger area passes
        let spectra = [spectrum(1.0, 4.4e-10, 1.0, 4e-14), spectrum(16.0, 16.0 * 4.39e-10, 1.0, 4e-14)];
        assert!(flicker(&spectra, BAND).is_ok());
    }
}
