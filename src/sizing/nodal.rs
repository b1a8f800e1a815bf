// Complex nodal analysis
use std::collections::BTreeMap;
use std::ops::{Add, AddAssign, Div, Mul, Neg, Sub, SubAssign};

use crate::error::{Error, Result};

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64 = 1.602176634e-19;

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const ZERO: Complex = Complex { re: 0.0, im: 0.0 };
    pub const ONE: Complex = Complex { re: 1.0, im: 0.0 };

    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn real(re: f64) -> Complex {
        Complex { re, im: 0.0 }
    }

    pub fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn conj(self) -> Complex {
        Complex::new(self.re, -self.im)
    }

    pub fn arg(self) -> f64 {
        self.im.atan2(self.re)
    }

    pub fn recip(self) -> Complex {
        let d = self.norm_sqr();
        Complex::new(self.re / d, -self.im / d)
    }

    pub fn scale(self, k: f64) -> Complex {
        Complex::new(self.re * k, self.im * k)
    }

    pub fn db(self) -> f64 {
        20.0 * self.abs().log10()
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex::new(self.re + o.re, self.im + o.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex::new(self.re - o.re, self.im - o.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex::new(
            self.re * o.re - self.im * o.im,
            self.re * o.im + self.im * o.re,
        )
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        self * o.recip()
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl AddAssign for Complex {
    fn add_assign(&mut self, o: Complex) {
        *self = *self + o;
    }
}

impl SubAssign for Complex {
    fn sub_assign(&mut self, o: Complex) {
        *self = *self - o;
    }
}

// One linear element; node 0 is ground
#[derive(Debug, Clone)]
enum Element {
    Admittance {
        a: usize,
        b: usize,
        g: f64,
        c: f64,
    },
    // Current gm (v(cp) - v(cn)) flows from node `from` through the element into node `to`
    Transconductance {
        from: usize,
        to: usize,
        cp: usize,
        cn: usize,
        gm: Complex,
    },
    // Current j 2 pi f c (v(cp) - v(cn)) flows from node `from` into node `to`
    Transcapacitance {
        from: usize,
        to: usize,
        cp: usize,
        cn: usize,
        c: f64,
    },
}

// Uncorrelated white current noise between two nodes, charged to one device
#[derive(Debug, Clone)]
pub struct NoiseSource {
    pub device: String,
    pub a: usize,
    pub b: usize,
    pub psd: f64,
}

// Small-signal network of conductances, capacitances, transconductances and noise currents
#[derive(Debug, Clone, Default)]
pub struct Network {
    names: Vec<String>,
    index: BTreeMap<String, usize>,
    elements: Vec<Element>,
    noise: Vec<NoiseSource>,
}

// Node voltages at one frequency
#[derive(Debug, Clone)]
pub struct Solution {
    index: BTreeMap<String, usize>,
    voltages: Vec<Complex>,
}

impl Solution {
    pub fn v(&self, node: &str) -> Result<Complex> {
        match self.index.get(node) {
            Some(&0) => Ok(Complex::ZERO),
            Some(&i) => Ok(self.voltages[i - 1]),
            None => Err(Error::Invalid(format!("the network has no node '{node}'"))),
        }
    }

    pub fn between(&self, p: &str, n: &str) -> Result<Complex> {
        Ok(self.v(p)? - self.v(n)?)
    }
}

fn is_ground(name: &str) -> bool {
    name == "0" || name.eq_ignore_ascii_case("gnd")
}

impl Network {
    pub fn new() -> Network {
        let mut network = Network::default();
        network.names.push("0".into());
        network.index.insert("0".into(), 0);
        network
    }

    // Node number, made on first use
    pub fn node(&mut self, name: &str) -> usize {
        if is_ground(name) {
            return 0;
        }
        if let Some(&i) = self.index.get(name) {
            return i;
        }
        let i = self.names.len();
        self.names.push(name.to_string());
        self.index.insert(name.to_string(), i);
        i
    }

    pub fn node_name(&self, index: usize) -> &str {
        self.names.get(index).map_or("", String::as_str)
    }

    pub fn has_node(&self, name: &str) -> bool {
        is_ground(name) || self.index.contains_key(name)
    }

    pub fn node_count(&self) -> usize {
        self.names.len() - 1
    }

    pub fn conductance(&mut self, a: &str, b: &str, g: f64) {
        let (a, b) = (self.node(a), self.node(b));
        self.elements.push(Element::Admittance { a, b, g, c: 0.0 });
    }

    pub fn capacitor(&mut self, a: &str, b: &str, c: f64) {
        let (a, b) = (self.node(a), self.node(b));
        self.elements.push(Element::Admittance { a, b, g: 0.0, c });
    }

    // Resistor with its thermal noise at temp_k, charged to device
    pub fn resistor(&mut self, device: &str, a: &str, b: &str, ohms: f64, temp_k: f64) {
        self.conductance(a, b, 1.0 / ohms);
        self.noise(device, a, b, 4.0 * BOLTZMANN * temp_k / ohms);
    }

    // Current gm (v(cp) - v(cn)) from node `from` through the element into node `to`
    pub fn transconductance(&mut self, from: &str, to: &str, cp: &str, cn: &str, gm: Complex) {
        let (from, to, cp, cn) = (self.node(from), self.node(to), self.node(cp), self.node(cn));
        self.elements.push(Element::Transconductance {
            from,
            to,
            cp,
            cn,
            gm,
        });
    }

    // Current j 2 pi f c (v(cp) - v(cn)) from node `from` through the element into node `to`
    pub fn transcapacitance(&mut self, from: &str, to: &str, cp: &str, cn: &str, c: f64) {
        let (from, to, cp, cn) = (self.node(from), self.node(to), self.node(cp), self.node(cn));
        self.elements.push(Element::Transcapacitance {
            from,
            to,
            cp,
            cn,
            c,
        });
    }

    pub fn noise(&mut self, device: &str, a: &str, b: &str, psd: f64) {
        let (a, b) = (self.node(a), self.node(b));
        self.noise.push(NoiseSource {
            device: device.to_string(),
            a,
            b,
            psd,
        });
    }

    pub fn noise_sources(&self) -> &[NoiseSource] {
        &self.noise
    }

    // Admittance matrix at f, ground row and column left out
    fn matrix(&self, f: f64) -> Vec<Vec<Complex>> {
        let n = self.node_count();
        let mut y = vec![vec![Complex::ZERO; n]; n];
        let w = 2.0 * std::f64::consts::PI * f;
        let mut add = |r: usize, c: usize, v: Complex| {
            if r > 0 && c > 0 {
                y[r - 1][c - 1] += v;
            }
        };
        for element in &self.elements {
            match *element {
                Element::Admittance { a, b, g, c } => {
                    let v = Complex::new(g, w * c);
                    add(a, a, v);
                    add(b, b, v);
                    add(a, b, -v);
                    add(b, a, -v);
                }
                Element::Transconductance {
                    from,
                    to,
                    cp,
                    cn,
                    gm,
                } => {
                    add(from, cp, gm);
                    add(from, cn, -gm);
                    add(to, cp, -gm);
                    add(to, cn, gm);
                }
                Element::Transcapacitance {
                    from,
                    to,
                    cp,
                    cn,
                    c,
                } => {
                    let gm = Complex::new(0.0, w * c);
                    add(from, cp, gm);
                    add(from, cn, -gm);
                    add(to, cp, -gm);
                    add(to, cn, gm);
                }
            }
        }
        y
    }

    fn index_of(&self, name: &str) -> Result<usize> {
        if is_ground(name) {
            return Ok(0);
        }
        self.index
            .get(name)
            .copied()
            .ok_or_else(|| Error::Invalid(format!("the network has no node '{name}'")))
    }

    // Node voltages for current sources, each (from, to, I) driving I from `from` into `to`
    pub fn solve(&self, f: f64, sources: &[(&str, &str, Complex)]) -> Result<Solution> {
        let n = self.node_count();
        let mut rhs = vec![Complex::ZERO; n];
        for (from, to, current) in sources {
            let (from, to) = (self.index_of(from)?, self.index_of(to)?);
            if to > 0 {
                rhs[to - 1] += *current;
            }
            if from > 0 {
                rhs[from - 1] -= *current;
            }
        }
        let voltages = lu_solve(self.matrix(f), rhs)
            .ok_or_else(|| Error::Invalid(format!("the network is singular at {f} Hz")))?;
        Ok(Solution {
            index: self.index.clone(),
            voltages,
        })
    }

    // Transfer from a unit current driven from a into b to v(out_p) - v(out_n), for every node
    pub fn transfer_to(&self, f: f64, out_p: &str, out_n: &str) -> Result<Transfer> {
        let n = self.node_count();
        let (p, q) = (self.index_of(out_p)?, self.index_of(out_n)?);
        let y = self.matrix(f);
        let mut transposed = vec![vec![Complex::ZERO; n]; n];
        for (r, row) in y.iter().enumerate() {
            for (c, v) in row.iter().enumerate() {
                transposed[c][r] = *v;
            }
        }
        let mut rhs = vec![Complex::ZERO; n];
        if p > 0 {
            rhs[p - 1] += Complex::ONE;
        }
        if q > 0 {
            rhs[q - 1] -= Complex::ONE;
        }
        let z = lu_solve(transposed, rhs)
            .ok_or_else(|| Error::Invalid(format!("the network is singular at {f} Hz")))?;
        Ok(Transfer { z })
    }

    // Output noise power density at v(out_p) - v(out_n), summed by device
    pub fn output_noise(&self, f: f64, out_p: &str, out_n: &str) -> Result<BTreeMap<String, f64>> {
        let transfer = self.transfer_to(f, out_p, out_n)?;
        let mut by_device: BTreeMap<String, f64> = BTreeMap::new();
        for source in &self.noise {
            let h = transfer.gain(source.a, source.b);
            *by_device.entry(source.device.clone()).or_insert(0.0) += h.norm_sqr() * source.psd;
        }
        Ok(by_device)
    }
}

// Adjoint solution: the gain from a current driven from node a into node b to the output
#[derive(Debug, Clone)]
pub struct Transfer {
    z: Vec<Complex>,
}

impl Transfer {
    fn at(&self, node: usize) -> Complex {
        if node == 0 {
            Complex::ZERO
        } else {
            self.z[node - 1]
        }
    }

    pub fn gain(&self, from: usize, to: usize) -> Complex {
        self.at(to) - self.at(from)
    }
}

// Gaussian elimination with partial pivoting
fn lu_solve(mut a: Vec<Vec<Complex>>, mut b: Vec<Complex>) -> Option<Vec<Complex>> {
    let n = b.len();
    let scale = a
        .iter()
        .flat_map(|row| row.iter().map(|v| v.abs()))
        .fold(0.0, f64::max);
    if n == 0 {
        return Some(Vec::new());
    }
    if !(scale > 0.0) || !scale.is_finite() {
        return None;
    }
    for k in 0..n {
        let pivot = (k..n).max_by(|&i, &j| a[i][k].abs().total_cmp(&a[j][k].abs()))?;
        if !(a[pivot][k].abs() > scale * 1e-15) {
            return None;
        }
        a.swap(k, pivot);
        b.swap(k, pivot);
        let inverse = a[k][k].recip();
        for i in k + 1..n {
            let factor = a[i][k] * inverse;
            if factor == Complex::ZERO {
                continue;
            }
            for j in k..n {
                let v = a[k][j];
                a[i][j] -= factor * v;
            }
            let v = b[k];
            b[i] -= factor * v;
        }
    }
    let mut x = vec![Complex::ZERO; n];
    for k in (0..n).rev() {
        let mut sum = b[k];
        for j in k + 1..n {
            sum -= a[k][j] * x[j];
        }
        x[k] = sum / a[k][k];
    }
    if x.iter().all(|v| v.re.is_finite() && v.im.is_finite()) {
        Some(x)
    } else {
        None
    }
}
