//! Device constants fitted from the characterisation runs, and data/constants.toml.

use std::fmt::Write;
use std::fs;
use std::path::Path;

use crate::fit::{self, Band, FlickerFit, Group, PelgromFit, Spectrum};
use crate::samples::{self, area_um2, Table};

/// Kit names of the MOS devices that get AVT, AID and a 1/f fit; [`Constants`] keeps them in this order.
pub const MOS_DEVICES: [&str; 2] = ["sg13_hv_nmos", "sg13_hv_pmos"];

/// VT extraction of the mismatch decks; the `method` of each `avt` table in the constants file.
pub const VT_METHOD: &str =
    "VT is V(GS) of a diode-connected device carrying 100 nA * W/L (constant current, VDS = VGS)";
/// Bias of the current pairs; the `method` of each `aid` table.
pub const ID_BIAS: &str =
    "gates at V(GS) of a nominal diode-connected device carrying 500 nA * W/L, drains at 1.65 V (magnitudes)";
/// R extraction of the rhigh decks; the `method` of the `ar` table.
pub const R_METHOD: &str = "R = 0.5 V over the current of the resistor, body at 0 V";
/// C extraction of the cap_cmim decks; the `method` of the `ac` table.
pub const C_METHOD: &str = "C = Im(Y)/(2 pi f) of the capacitor driven at 1 MHz";
/// Bias of the noise decks; the `bias` of each `flicker` table.
pub const NOISE_BIAS: &str =
    "ID = 10 nA * W/L within 2 % at |VDS| = 1.65 V, gate held at the V(GS) that a bisection in the deck finds for it, white floor taken off";

/// The band of the 1/f fit, 1 Hz to 1 kHz, and the white floor read at 1 MHz.
pub const FLICKER_BAND: Band = Band { low_hz: 1.0, high_hz: 1000.0, floor_hz: 1e6 };

/// One Pelgrom constant of a pair, with the decks it was fitted from.
#[derive(Clone, Debug, PartialEq)]
pub struct Mismatch {
    /// The fit; its `constant` is in mV·µm for AVT and in %·µm for AID, AR and AC.
    pub fit: PelgromFit,
    /// Seed of each deck, in the order of `fit.areas_um2` (ascending area).
    pub seeds: Vec<u64>,
    /// Each deck as `characterisation/<stem>.cir`, in the same order.
    pub decks: Vec<String>,
}

/// The 1/f fit of one MOS device, with the noise decks it was fitted from.
#[derive(Clone, Debug, PartialEq)]
pub struct Flicker {
    /// K in V²·µm²/Hz and the exponent α.
    pub fit: FlickerFit,
    /// Drain current in A that the device of each deck carried, in the order of `fit.areas_um2`.
    pub currents_a: Vec<f64>,
    /// Each noise deck as `characterisation/<stem>.cir`, in the order of `fit.areas_um2`.
    pub decks: Vec<String>,
}

/// Mismatch and 1/f constants of one MOS device.
#[derive(Clone, Debug, PartialEq)]
pub struct MosConstants {
    /// Kit name, one of [`MOS_DEVICES`].
    pub device: String,
    /// AVT in mV·µm, from ΔVT of the pairs.
    pub avt: Mismatch,
    /// AID in %·µm, from ΔID over the mean ID of each pair.
    pub aid: Mismatch,
    /// K in V²·µm²/Hz and α of the gate-referred 1/f noise.
    pub flicker: Flicker,
}

/// Every fitted constant: the content of data/constants.toml.
#[derive(Clone, Debug, PartialEq)]
pub struct Constants {
    /// One entry per device of [`MOS_DEVICES`], in that order.
    pub mos: Vec<MosConstants>,
    /// AR of rhigh in %·µm, from ΔR over the mean R of each pair.
    pub ar: Mismatch,
    /// AC of cap_cmim in %·µm, from ΔC over the mean C of each pair.
    pub ac: Mismatch,
}

fn pair_tables<'a>(tables: &'a [Table], device: &str) -> Result<Vec<&'a Table>, String> {
    let mut found = Vec::new();
    for table in tables {
        if table.key("device")? == device && table.key("analysis")? == "pairs" {
            found.push(table);
        }
    }
    Ok(found)
}

/// Fits one mismatch constant; `difference` turns the two columns of a pair into its sample.
fn mismatch(tables: &[&Table], columns: (&str, &str), difference: fn(f64, f64) -> f64) -> Result<Mismatch, String> {
    let mut groups = Vec::new();
    let mut seeds = Vec::new();
    let mut decks = Vec::new();
    for table in tables {
        let a = table.column(columns.0)?;
        let b = table.column(columns.1)?;
        let samples = a.iter().zip(&b).map(|(&a, &b)| difference(a, b)).collect();
        groups.push((area_um2(table.number("w_um")?, table.number("l_um")?), samples, table));
    }
    groups.sort_by(|x, y| x.0.total_cmp(&y.0));
    for (_, _, table) in &groups {
        let seed = table.key("seed")?;
        seeds.push(
            seed.parse()
                .map_err(|_| format!("{}: seed '{}' is not a whole number", table.key("deck").unwrap_or("?"), seed))?,
        );
        decks.push(table.key("deck")?.to_string());
    }
    let groups: Vec<Group> = groups.into_iter().map(|(area_um2, samples, _)| Group { area_um2, samples }).collect();
    let fit = fit::pelgrom(&groups).map_err(|error| format!("{} of {}: {}", columns.0, decks.join(", "), error))?;
    Ok(Mismatch { fit, seeds, decks })
}

fn millivolts(a: f64, b: f64) -> f64 {
    (a - b) * 1e3
}

fn percent(a: f64, b: f64) -> f64 {
    (a - b) / ((a + b) / 2.0) * 100.0
}

fn flicker(tables: &[Table], device: &str) -> Result<Flicker, String> {
    let mut found = Vec::new();
    for table in tables {
        if table.key("device")? != device || table.key("analysis")? != "noise" {
            continue;
        }
        let deck = table.key("deck")?.to_string();
        let current = samples::noise_current(table).map_err(|error| format!("{} of {}: {}", device, deck, error))?;
        let points = table.column("f_Hz")?.into_iter().zip(table.column("svg_V2_per_Hz")?).collect();
        let area_um2 = area_um2(table.number("w_um")?, table.number("l_um")?);
        found.push((Spectrum { area_um2, points }, current, deck));
    }
    found.sort_by(|x, y| x.0.area_um2.total_cmp(&y.0.area_um2));
    let mut spectra = Vec::new();
    let mut currents_a = Vec::new();
    let mut decks = Vec::new();
    for (spectrum, current, deck) in found {
        spectra.push(spectrum);
        currents_a.push(current);
        decks.push(deck);
    }
    let fit = fit::flicker(&spectra, FLICKER_BAND).map_err(|error| format!("1/f of {}: {}", device, error))?;
    Ok(Flicker { fit, currents_a, decks })
}

impl Constants {
    /// Fits all constants from the sample tables of every deck, in any order.
    ///
    /// Fails when a table lacks a key or column that its fit needs, a seed is not a whole
    /// number, a noise table's drain current is refused by
    /// [`noise_current`](crate::samples::noise_current), or a fit refuses its samples (see
    /// [`FitError`](crate::fit::FitError), with the device named).
    pub fn from_tables(tables: &[Table]) -> Result<Constants, String> {
        let mut mos = Vec::new();
        for device in MOS_DEVICES {
            let pairs = pair_tables(tables, device)?;
            mos.push(MosConstants {
                device: device.to_string(),
                avt: mismatch(&pairs, ("vt_a_V", "vt_b_V"), millivolts).map_err(|e| format!("{}: {}", device, e))?,
                aid: mismatch(&pairs, ("id_a_A", "id_b_A"), percent).map_err(|e| format!("{}: {}", device, e))?,
                flicker: flicker(tables, device)?,
            });
        }
        let ar = mismatch(&pair_tables(tables, "rhigh")?, ("r_a_ohm", "r_b_ohm"), percent)
            .map_err(|e| format!("rhigh: {}", e))?;
        let ac = mismatch(&pair_tables(tables, "cap_cmim")?, ("c_a_F", "c_b_F"), percent)
            .map_err(|e| format!("cap_cmim: {}", e))?;
        Ok(Constants { mos, ar, ac })
    }

    /// Reads every .tsv table of a folder and fits them as [`Constants::from_tables`] does.
    ///
    /// Fails when the folder cannot be read or holds no .tsv file, a table does not read,
    /// or the fit fails.
    pub fn from_folder(folder: &Path) -> Result<Constants, String> {
        let mut paths: Vec<_> = fs::read_dir(folder)
            .map_err(|error| format!("cannot read {}: {}", folder.display(), error))?
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.extension().is_some_and(|ext| ext == "tsv"))
            .collect();
        paths.sort();
        if paths.is_empty() {
            return Err(format!("{} holds no sample tables", folder.display()));
        }
        let tables = paths.iter().map(|path| Table::read(path)).collect::<Result<Vec<_>, _>>()?;
        Constants::from_tables(&tables)
    }

    /// Looks up a MOS device by kit name; `None` for a device that was not fitted.
    pub fn mos(&self, device: &str) -> Option<&MosConstants> {
        self.mos.iter().find(|constants| constants.device == device)
    }

    /// The text of data/constants.toml: per constant its value, unit, method, the spread
    /// and sample count of each area (for a 1/f fit the white floor and drain current of
    /// each area), the worst residual and the decks.
    pub fn to_toml(&self) -> String {
        let mut text = String::new();
        writeln!(text, "# Generated by `ibaprim fit` from the sample tables of the characterisation decks; `make constants` writes it. Do not edit.").unwrap();
        for constants in &self.mos {
            mismatch_table(
                &mut text,
                &constants.device,
                "avt",
                "mV*um",
                "sigma(dVT) = AVT/sqrt(W*L) of a pair",
                VT_METHOD,
                &constants.avt,
            );
            mismatch_table(
                &mut text,
                &constants.device,
                "aid",
                "%*um",
                "sigma(dID/ID) = AID/sqrt(W*L) of a pair",
                ID_BIAS,
                &constants.aid,
            );
            flicker_table(&mut text, &constants.device, &constants.flicker);
        }
        mismatch_table(&mut text, "rhigh", "ar", "%*um", "sigma(dR/R) = AR/sqrt(W*L) of a pair", R_METHOD, &self.ar);
        mismatch_table(&mut text, "cap_cmim", "ac", "%*um", "sigma(dC/C) = AC/sqrt(W*L) of a pair", C_METHOD, &self.ac);
        text
    }
}

fn significant(value: f64) -> String {
    format!("{:.4e}", value)
}

fn list<T, F: Fn(&T) -> String>(items: &[T], show: F) -> String {
    format!("[{}]", items.iter().map(show).collect::<Vec<_>>().join(", "))
}

fn mismatch_table(
    text: &mut String,
    device: &str,
    name: &str,
    unit: &str,
    form: &str,
    method: &str,
    constant: &Mismatch,
) {
    let sigma_unit = unit.split('*').next().unwrap_or(unit);
    let fit = &constant.fit;
    writeln!(text, "\n[{}.{}]", device, name).unwrap();
    writeln!(text, "value = {}", significant(fit.constant)).unwrap();
    writeln!(text, "unit = \"{}\"", unit).unwrap();
    writeln!(text, "form = \"{}\"", form).unwrap();
    writeln!(text, "method = \"{}\"", method).unwrap();
    writeln!(text, "areas_um2 = {}", list(&fit.areas_um2, |a| format!("{}", a))).unwrap();
    writeln!(text, "sigma = {}", list(&fit.sigmas, |s| significant(*s))).unwrap();
    writeln!(text, "sigma_unit = \"{}\"", sigma_unit).unwrap();
    writeln!(text, "samples = {}", list(&fit.counts, |c| c.to_string())).unwrap();
    writeln!(text, "worst_residual = {}", significant(fit.worst_residual)).unwrap();
    writeln!(text, "seeds = {}", list(&constant.seeds, |s| s.to_string())).unwrap();
    writeln!(text, "decks = {}", list(&constant.decks, |d| format!("\"{}\"", d))).unwrap();
}

fn flicker_table(text: &mut String, device: &str, constant: &Flicker) {
    let fit = &constant.fit;
    writeln!(text, "\n[{}.flicker]", device).unwrap();
    writeln!(text, "k = {}", significant(fit.k)).unwrap();
    writeln!(text, "k_unit = \"V2*um2/Hz at 1 Hz\"").unwrap();
    writeln!(text, "alpha = {:.4}", fit.alpha).unwrap();
    writeln!(text, "form = \"S_vg(f) = K/(W*L*f^alpha), gate-referred\"").unwrap();
    writeln!(text, "bias = \"{}\"", NOISE_BIAS).unwrap();
    writeln!(text, "band_hz = [{}, {}]", FLICKER_BAND.low_hz, FLICKER_BAND.high_hz).unwrap();
    writeln!(text, "floor_hz = {}", FLICKER_BAND.floor_hz).unwrap();
    writeln!(text, "areas_um2 = {}", list(&fit.areas_um2, |a| format!("{}", a))).unwrap();
    writeln!(text, "currents_na = {}", list(&constant.currents_a, |i| significant(i * 1e9))).unwrap();
    writeln!(text, "floors_v2_per_hz = {}", list(&fit.floors, |f| significant(*f))).unwrap();
    writeln!(text, "points = {}", fit.points).unwrap();
    writeln!(text, "worst_residual = {}", significant(fit.worst_residual)).unwrap();
    writeln!(text, "decks = {}", list(&constant.decks, |d| format!("\"{}\"", d))).unwrap();
}

/// The figures that sizing reads from data/constants.toml.
#[derive(Clone, Debug, PartialEq)]
pub struct Fitted {
    /// AVT of a pair in mV·µm.
    pub avt_mv_um: f64,
    /// AID of a pair in %·µm.
    pub aid_pct_um: f64,
    /// K of the gate-referred 1/f density in V²·µm²/Hz.
    pub flicker_k: f64,
    /// Exponent α of f.
    pub flicker_alpha: f64,
}

fn figure(table: &toml::Table, path: &[&str]) -> Result<f64, String> {
    let mut node = table;
    for key in &path[..path.len() - 1] {
        node = node
            .get(*key)
            .and_then(|value| value.as_table())
            .ok_or_else(|| format!("no table [{}]", path[..path.len() - 1].join(".")))?;
    }
    let last = path[path.len() - 1];
    let value = node.get(last).ok_or_else(|| format!("no {}", path.join(".")))?;
    let number = value
        .as_float()
        .or_else(|| value.as_integer().map(|i| i as f64))
        .ok_or_else(|| format!("{} is not a number", path.join(".")))?;
    if !number.is_finite() {
        return Err(format!("{} is not finite", path.join(".")));
    }
    Ok(number)
}

/// Reads the MOS figures of one device, and AR of rhigh and AC of cap_cmim in %·µm,
/// from the text of data/constants.toml.
///
/// Fails when the text is not TOML, or a value is missing, not a number or not finite
/// (so also for a device that is not in the file).
pub fn read(text: &str, device: &str) -> Result<(Fitted, f64, f64), String> {
    let table: toml::Table = text.parse().map_err(|error| format!("unreadable constants: {}", error))?;
    let fitted = Fitted {
        avt_mv_um: figure(&table, &[device, "avt", "value"])?,
        aid_pct_um: figure(&table, &[device, "aid", "value"])?,
        flicker_k: figure(&table, &[device, "flicker", "k"])?,
        flicker_alpha: figure(&table, &[device, "flicker", "alpha"])?,
    };
    Ok((fitted, figure(&table, &["rhigh", "ar", "value"])?, figure(&table, &["cap_cmim", "ac", "value"])?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/constants")
    }

    #[test]
    fn committed_constants_are_the_fit_of_the_committed_samples() {
        let constants = Constants::from_folder(&cases()).unwrap();
        let committed =
            fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("data/constants.toml")).unwrap();
        assert_eq!(constants.to_toml(), committed);
    }

    #[test]
    fn constants_read_back() {
        let constants = Constants::from_folder(&cases()).unwrap();
        for device in MOS_DEVICES {
            let (fitted, ar, ac) = read(&constants.to_toml(), device).unwrap();
            let mos = constants.mos(device).unwrap();
            assert!((fitted.avt_mv_um / mos.avt.fit.constant - 1.0).abs() < 1e-3);
            assert!((fitted.flicker_alpha - mos.flicker.fit.alpha).abs() < 1e-4);
            assert!((ar / constants.ar.fit.constant - 1.0).abs() < 1e-3);
            assert!((ac / constants.ac.fit.constant - 1.0).abs() < 1e-3);
        }
    }

    #[test]
    fn garbled_constants_fail() {
        let text = Constants::from_folder(&cases()).unwrap().to_toml();
        assert!(read(&text.replace("[sg13_hv_nmos.avt]", "[sg13_hv_nmos.avt"), "sg13_hv_nmos").is_err());
        assert!(read(&text.replace("[sg13_hv_pmos.flicker]", "[sg13_hv_pmos.noise]"), "sg13_hv_pmos")
            .unwrap_err()
            .contains("flicker"));
        assert!(read(&text, "nokit_nmos").is_err());
        let value_line = text.lines().find(|line| line.starts_with("value = ")).unwrap();
        assert!(read(&text.replacen(value_line, "value = \"ten\"", 1), "sg13_hv_nmos")
            .unwrap_err()
            .contains("not a number"));
    }

    #[test]
    fn a_folder_without_tables_fails() {
        let empty = std::env::temp_dir().join(format!("ibaprim-empty-{}", std::process::id()));
        fs::create_dir_all(&empty).unwrap();
        assert!(Constants::from_folder(&empty).unwrap_err().contains("no sample tables"));
        fs::remove_dir_all(&empty).unwrap();
        assert!(Constants::from_folder(&cases().join("no_such_folder")).is_err());
    }

    fn case_tables() -> Vec<Table> {
        let mut tables: Vec<Table> = fs::read_dir(cases())
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|ext| ext == "tsv"))
            .map(|path| Table::read(&path).unwrap())
            .collect();
        tables.sort_by(|a, b| a.key("deck").unwrap().cmp(b.key("deck").unwrap()));
        tables
    }

    #[test]
    fn flicker_tables_list_the_drain_currents() {
        let constants = Constants::from_folder(&cases()).unwrap();
        for device in MOS_DEVICES {
            let flicker = &constants.mos(device).unwrap().flicker;
            assert_eq!(flicker.currents_a.len(), flicker.fit.areas_um2.len());
            assert!(
                flicker.currents_a.iter().all(|&current| (current / 10e-9 - 1.0).abs() <= 0.02),
                "{:?}",
                flicker.currents_a
            );
        }
        assert_eq!(constants.to_toml().matches("\ncurrents_na = [").count(), 2);
    }

    #[test]
    fn a_noise_table_without_its_current_fails() {
        for (current, expected) in [
            (None, "no key id_A"),
            (Some("1.0e-8 nA"), "not a number"),
            (Some("nan"), "not finite"),
            (Some("1.03e-8"), "+3.00 %"),
        ] {
            let mut tables = case_tables();
            let victim = tables
                .iter_mut()
                .find(|t| t.key("device").unwrap() == "sg13_hv_pmos" && t.key("analysis").unwrap() == "noise")
                .unwrap();
            match current {
                Some(text) => victim.meta.insert("id_A".to_string(), text.to_string()),
                None => victim.meta.remove("id_A"),
            };
            let error = Constants::from_tables(&tables).unwrap_err();
            assert!(
                error.contains("sg13_hv_pmos of characterisation/noise_w") && error.contains(expected),
                "'{}' lacks '{}'",
                error,
                expected
            );
        }
    }

    #[test]
    fn a_degenerate_deck_fails() {
        // every pair of one geometry equal, as a deck that loaded mos_tt instead of mos_tt_mismatch gives
        let mut tables = case_tables();
        let victim = tables
            .iter_mut()
            .find(|t| t.key("device").unwrap() == "sg13_hv_nmos" && t.key("analysis").unwrap() == "pairs")
            .unwrap();
        for row in &mut victim.rows {
            row[2] = row[1];
        }
        let error = Constants::from_tables(&tables).unwrap_err();
        assert!(error.contains("no spread"), "{}", error);
    }
}
