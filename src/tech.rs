// ----------------------------------------------------------------------------
// tech.rs : layers and rule values read from the kit
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;

pub const KIT: &str = "ihp-sg13g2";
const LYP: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const RULES: &str = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";
const MODELS: [&str; 2] = ["libs.tech/ngspice/models/sg13g2_moslv_mod.lib", "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NWell,
    PSd,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

impl Layer {
    pub const ALL: [Layer; 10] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::NWell,
        Layer::PSd,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
    ];

    pub fn kit_name(&self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::NWell => "NWell",
            Layer::PSd => "pSD",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
        }
    }

    pub fn is_metal(&self) -> bool {
        matches!(self, Layer::Metal1 | Layer::Metal2 | Layer::Metal3)
    }
}

impl Purpose {
    fn kit_name(&self) -> &'static str {
        match self {
            Purpose::Drawing => "drawing",
            Purpose::Pin => "pin",
            Purpose::Text => "text",
        }
    }
}

// ============================================================================
// Rule values, nanometres (areas in nm^2)
// ============================================================================

#[derive(Clone, Debug)]
pub struct Rules {
    pub grid: i64,
    pub activ_width: i64,
    pub activ_space: i64,
    pub gate_length: i64,
    pub poly_space: i64,
    pub poly_endcap: i64,
    pub poly_activ_space: i64,
    pub cont_size: i64,
    pub cont_space: i64,
    pub activ_over_cont: i64,
    pub poly_over_cont: i64,
    pub poly_cont_activ_space: i64,
    pub cont_gate_space: i64,
    pub psd_over_pactiv: i64,
    pub psd_over_ptap: i64,
    pub psd_over_gate: i64,
    pub nwell_over_pactiv: i64,
    pub nwell_ntap_space: i64,
    pub nwell_over_ntap: i64,
    pub nwell_ptap_space: i64,
    pub nwell_width: i64,
    pub nwell_space: i64,
    pub metal1_width: i64,
    pub metal1_space: i64,
    pub metal1_endcap: i64,
    pub metal1_over_cont: i64,
    pub metal1_area: i64,
    pub via1_size: i64,
    pub via1_space: i64,
    pub metal1_over_via1: i64,
    pub metal1_endcap_via1: i64,
    pub metaln_width: i64,
    pub metaln_space: i64,
    pub metaln_over_via: i64,
    pub metaln_endcap_via: i64,
    pub metaln_area: i64,
    pub vian_size: i64,
    pub vian_space: i64,
    pub latchup_tie: i64,
    pub latchup_substrate: i64,
    pub activ_area: i64,
    pub psd_area: i64,
    pub metal1_wide: i64,
    pub metal1_wide_space: i64,
    pub nmos_max: DeviceLimit,
    pub pmos_max: DeviceLimit,
}

// Largest device the kit's transistor cell takes: total width and length in nm, and gate count
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DeviceLimit {
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

#[derive(Clone, Debug)]
pub struct Tech {
    pub kit_root: PathBuf,
    pub layers: BTreeMap<String, (i16, i16)>,
    pub values: BTreeMap<String, f64>,
    pub rules: Rules,
    // Subcircuit and model names of the kit's MOS library, which a cell may not take
    pub models: Vec<String>,
}

impl Tech {
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Tech, Error> {
        let kit_root = pdk_root.join(kit);
        if !kit_root.is_dir() {
            return Err(Error::new(
                pdk_root.display().to_string(),
                "kit",
                format!("kit {kit} is not installed under this PDK_ROOT"),
            ));
        }
        if kit != KIT {
            return Err(Error::new(
                kit_root.display().to_string(),
                "kit",
                format!("kit {kit} is not supported; thicket draws for {KIT} only"),
            ));
        }
        let layers = read_lyp(&kit_root.join(LYP))?;
        let values = read_rules(&kit_root.join(RULES), "drc_rules")?;
        let cells = read_rules(&kit_root.join(RULES), "pcells")?;
        let source = kit_root.join(RULES).display().to_string();
        let limit = |device: &str| -> Result<DeviceLimit, Error> {
            let get = |name: &str| -> Result<f64, Error> {
                let key = format!("{device}_{name}");
                cells.get(&key).copied().ok_or_else(|| Error::new(source.clone(), format!("pcells.{key}"), "limit missing from the kit's cell table".into()))
            };
            Ok(DeviceLimit { w: (get("maxW")? * 1e9).round() as i64, l: (get("maxL")? * 1e9).round() as i64, fingers: get("maxNG")?.round() as u32 })
        };
        let get = |name: &str| -> Result<f64, Error> {
            values.get(name).copied().ok_or_else(|| {
                Error::new(source.clone(), format!("drc_rules.{name}"), "rule missing from the kit's rule table".into())
            })
        };
        let len = |name: &str| -> Result<i64, Error> { Ok((get(name)? * 1000.0).round() as i64) };
        let area = |name: &str| -> Result<i64, Error> { Ok((get(name)? * 1.0e6).round() as i64) };

        let rules = Rules {
            grid: len("grid")?,
            activ_width: len("Act_a")?,
            activ_space: len("Act_b")?,
            gate_length: len("Gat_a")?,
            poly_space: len("Gat_b")?,
            poly_endcap: len("Gat_c")?,
            poly_activ_space: len("Gat_d")?,
            cont_size: len("Cnt_a")?,
            cont_space: len("Cnt_b")?,
            activ_over_cont: len("Cnt_c")?,
            poly_over_cont: len("Cnt_d")?,
            poly_cont_activ_space: len("Cnt_e")?,
            cont_gate_space: len("Cnt_f")?,
            psd_over_pactiv: len("pSD_c")?,
            psd_over_ptap: len("pSD_c1")?,
            psd_over_gate: len("pSD_i")?,
            nwell_over_pactiv: len("NW_c")?,
            nwell_ntap_space: len("NW_d")?,
            nwell_over_ntap: len("NW_e")?,
            nwell_ptap_space: len("NW_f")?,
            nwell_width: len("NW_a")?,
            nwell_space: len("NW_b")?,
            metal1_width: len("M1_a")?,
            metal1_space: len("M1_b")?,
            metal1_endcap: len("M1_c1")?,
            metal1_over_cont: len("M1_c")?,
            metal1_area: area("M1_d")?,
            via1_size: len("V1_a")?,
            via1_space: len("V1_b")?,
            metal1_over_via1: len("V1_c")?,
            metal1_endcap_via1: len("V1_c1")?,
            metaln_width: len("Mn_a")?,
            metaln_space: len("Mn_b")?,
            metaln_over_via: len("Mn_c")?,
            metaln_endcap_via: len("Vn_c1")?,
            metaln_area: area("Mn_d")?,
            vian_size: len("Vn_a")?,
            vian_space: len("Vn_b")?,
            latchup_tie: len("LU_a")?,
            latchup_substrate: len("LU_b")?,
            activ_area: area("Act_d")?,
            psd_area: area("pSD_k")?,
            metal1_wide: len("M1_e_w")?,
            metal1_wide_space: len("M1_e")?,
            nmos_max: limit("nmos")?,
            pmos_max: limit("pmos")?,
        };
        let mut models = Vec::new();
        for file in MODELS {
            models.extend(read_model_names(&kit_root.join(file))?);
        }
        let tech = Tech { kit_root, layers, values, rules, models };
        for layer in Layer::ALL {
            tech.gds_layer(layer, Purpose::Drawing)?;
        }
        for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
            tech.gds_layer(layer, Purpose::Pin)?;
            tech.gds_layer(layer, Purpose::Text)?;
        }
        Ok(tech)
    }

    pub fn gds_layer(&self, layer: Layer, purpose: Purpose) -> Result<(i16, i16), Error> {
        let key = format!("{}.{}", layer.kit_name(), purpose.kit_name());
        self.layers.get(&key).copied().ok_or_else(|| {
            Error::new(self.kit_root.join(LYP).display().to_string(), key, "layer missing from the kit's layer properties".into())
        })
    }
}

// Layer properties: one <properties> block per layer, holding <name> and <source>
fn read_lyp(path: &Path) -> Result<BTreeMap<String, (i16, i16)>, Error> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|e| Error::new(file.clone(), "", format!("cannot read: {e}")))?;
    let mut layers = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let (Some(name), Some(source)) = (between(block, "<name>", "</name>"), between(block, "<source>", "</source>")) else {
            continue;
        };
        let spec = source.split('@').next().unwrap_or("").trim();
        let Some((l, d)) = spec.split_once('/') else { continue };
        if let (Ok(l), Ok(d)) = (l.trim().parse::<i16>(), d.trim().parse::<i16>()) {
            layers.insert(name.trim().to_string(), (l, d));
        }
    }
    if layers.is_empty() {
        return Err(Error::new(file, "", "no layer with a name and a source".into()));
    }
    Ok(layers)
}

fn read_model_names(path: &Path) -> Result<Vec<String>, Error> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|e| Error::new(file.clone(), "", format!("cannot read: {e}")))?;
    let mut names = Vec::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let keyword = words.next().unwrap_or("").to_ascii_lowercase();
        if let (".subckt" | ".model", Some(name)) = (keyword.as_str(), words.next()) {
            names.push(name.to_string());
        }
    }
    if names.is_empty() {
        return Err(Error::new(file, "", "holds no .subckt or .model line".into()));
    }
    Ok(names)
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let start = text.find(open)? + open.len();
    let end = text[start..].find(close)? + start;
    Some(&text[start..end])
}

// One table of the kit's rule file; the cell table gives its limits with a SPICE scale (10u)
fn read_rules(path: &Path, table_name: &str) -> Result<BTreeMap<String, f64>, Error> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|e| Error::new(file.clone(), "", format!("cannot read: {e}")))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|e| Error::new(file.clone(), "", format!("not JSON: {e}")))?;
    let table = json
        .get(table_name)
        .and_then(|t| t.as_object())
        .ok_or_else(|| Error::new(file.clone(), table_name, "table missing".into()))?;
    let mut values = BTreeMap::new();
    for (name, value) in table {
        // The table holds a few words ("No value"); only numbers are rules here
        let number = match value {
            serde_json::Value::Number(n) => n.as_f64(),
            serde_json::Value::String(s) if table_name == "pcells" => scaled(s.trim()),
            serde_json::Value::String(s) => s.trim().parse::<f64>().ok(),
            _ => None,
        };
        if let Some(v) = number {
            values.insert(name.clone(), v);
        }
    }
    Ok(values)
}

fn scaled(text: &str) -> Option<f64> {
    let scales = [("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("m", 1e-3)];
    for (suffix, scale) in scales {
        if let Some(number) = text.strip_suffix(suffix) {
            return number.parse::<f64>().ok().map(|n| n * scale);
        }
    }
    text.parse::<f64>().ok()
}
